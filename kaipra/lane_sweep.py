"""Lane at one fixed bandwidth code and pair of trims, for the PVT sweep: one transistor transient, no training."""

import argparse
import sys

from .decks import core_source, environment
from .lane import run_lane


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=3, help="bw_code, 0 to 7")
    parser.add_argument("--trims", type=int, nargs=2, default=(8, 8), metavar=("EVEN", "ODD"),
                        help="phase-trim codes of the even and odd banks, 0 to 15")
    args = parser.parse_args(argv)
    if not 0 <= args.code <= 7:
        parser.error(f"bw_code is 0 to 7, not {args.code}")
    if not all(0 <= trim <= 15 for trim in args.trims):
        parser.error(f"trims are 0 to 15, not {args.trims}")
    header, netlist, folder, vdd = environment()
    print(f"note: the gain core is simulated from its {core_source(netlist)}")

    try:
        run = run_lane(folder / "lane_fixed", header, netlist, vdd, args.code, tuple(args.trims))
    except (RuntimeError, ValueError) as error:
        print(f"note: the fixed-code lane failed: {error}")
        return 1

    report(run)
    return 0


def report(run, light=None):
    """Prints one lane run's figures; light is the (i_avg, i_pp) in amperes that the deck gave the photodiode."""
    print("Lane figures, from one ngspice transient of the transistors:")
    print(f"bw_code = {run.bw_code}")
    print(f"trim_even = {run.trims[0]}")
    print(f"trim_odd = {run.trims[1]}")
    if light is not None:
        print(f"i_avg_ua = {light[0] * 1e6:.2f}")
        print(f"i_pp_ua = {light[1] * 1e6:.2f}")
    print(f"bits = {run.result.bits}")
    print(f"errors = {run.result.errors}")
    print(f"unknown_bits = {run.result.unknown}")
    print(f"eye_height_mv = {run.eye.height * 1e3:.2f}")
    print(f"eye_phase_ps = {run.eye.phase * 1e12:.1f}")
    print(f"energy_pj = {(run.energy['frontend'] + run.energy['sampling']) * 1e12:.3f}")


if __name__ == "__main__":
    sys.exit(main())
