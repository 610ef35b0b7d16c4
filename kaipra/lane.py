"""Lane bench: PRBS7 from the photodiode model through every transistor block to the demultiplexer outputs."""

import argparse
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bits import compare, interleave, logic_levels, rising_edges
from .decks import (CLOCK_PERIOD, DATA_START, EDGE, ROOT, SAMPLE_DELAY, TOP_CODE, UI, clock, core_source,
                    environment, levels, pwl, simulate)
from .eye import eye_height
from .model_bench import report, study
from .prbs import PERIOD, prbs7

PREAMBLE_BITS = 24
PRBS_BITS = 160

# The demultiplexers capture each latch output within the 1 ns it is held. The latch output changes a trim delay
# (0.24 ns at fast and the top code to 0.79 ns at slow_cold and code 0) plus the slicer's clock-to-q (0.2 ns to
# 0.35 ns) after the bench clock edge, so 1.3 ns sits inside every code's and corner's hold window.
DEMUX_DELAY = 1.3e-9

FIRST_WORD_AFTER = DATA_START + 12e-9


def bits_sent():
    """Preamble of ones and zeros, then PRBS7 repeated."""
    return [1, 0] * (PREAMBLE_BITS // 2) + prbs7(PRBS_BITS)


def deck(header, netlist, vdd, bw_code, trim_even, trim_odd, stop, light=None):
    """The lane deck; light is (i_avg, i_pp) in amperes for the photodiode, or None for optical_path's own."""
    start = DATA_START + SAMPLE_DELAY
    path = "Xpath data pad 0 optical_path"
    if light is not None:
        path += f" i_avg={light[0]:.6g} i_pp={light[1]:.6g}"
    lines = [
        f"* KAIPRA lane, PRBS7, bw_code {bw_code}, trims {trim_even} and {trim_odd}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/kp_frontend.spice"',
        f'.include "{ROOT}/cells/kp_slice.spice"',
        f'.include "{ROOT}/benches/optical_path.spice"',
        f'.include "{ROOT}/benches/logic_load.spice"',
        "",
        "* supplies",
        f"Vfrontend vdd_frontend 0 {vdd}",
        f"Vslice vdd_slice 0 {vdd}",
        "",
        "* laser drive and optical path",
        f"Vdata data_source 0 PWL({pwl(bits_sent(), 0.0, 1.0)})",
        "Rdata data_source data 50",
        path,
        "",
        "* front end",
        "Xfrontend pad sig threshold code0 code1 code2 vdd_frontend 0 kp_frontend",
        levels("code", bw_code, 3, vdd),
        "",
        "* clocks",
        clock("clk0", "clk0", 1e-9, start, vdd),
        clock("clk180", "clk180", 1e-9, start + UI, vdd),
        *(clock(f"even{phase}", f"phase_even{phase}", 4e-9, start + DEMUX_DELAY + phase * 1e-9, vdd) for phase in range(4)),
        *(clock(f"odd{phase}", f"phase_odd{phase}", 4e-9, start + DEMUX_DELAY + UI + phase * 1e-9, vdd) for phase in range(4)),
        levels("trim_even", trim_even, 4, vdd),
        levels("trim_odd", trim_odd, 4, vdd),
        "",
        "* sampling half",
        "Xslice sig threshold clk0 clk180 trim_even0 trim_even1 trim_even2 trim_even3",
        "+ trim_odd0 trim_odd1 trim_odd2 trim_odd3 code0 code1 code2",
        "+ phase_even0 phase_even1 phase_even2 phase_even3 phase_odd0 phase_odd1 phase_odd2 phase_odd3",
        "+ data_even0 data_even1 data_even2 data_even3 data_odd0 data_odd1 data_odd2 data_odd3 vdd_slice 0 kp_slice",
        *(f"Xload_{bank}{bit} data_{bank}{bit} vdd_slice 0 logic_load" for bank in ("even", "odd") for bit in range(4)),
        "",
        "* KLU, because the extracted gain core runs this transient about a quarter slower on the default solver",
        ".options klu",
        f".tran 5p {stop * 1e12:.0f}p 0 10p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt v(sig) v(threshold) v(phase_even2) v(xslice.clk_even) v(xslice.clk_odd) "
        "i(vfrontend) i(vslice) " + " ".join(f"v(data_{bank}{bit})" for bank in ("even", "odd") for bit in range(4)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def received_bits(waves, vdd):
    time = waves["time"]
    edges = [edge for edge in rising_edges(time, waves["v(phase_even2)"], vdd / 2) if edge > FIRST_WORD_AFTER]
    words = {bank: list(zip(*(logic_levels(time, waves[f"v(data_{bank}{bit})"], edges, vdd) for bit in range(4))))
             for bank in ("even", "odd")}
    return interleave(words["even"], words["odd"])


def trim_delays(waves, vdd):
    """Median delay from each bench clock edge to the trimmed clock at the slicer, even and odd banks.

    The delay is taken modulo the 1 ns clock period, because at low codes and slow corners it passes half a period.
    """
    delays = []
    for name, offset in (("v(xslice.clk_even)", 0.0), ("v(xslice.clk_odd)", UI)):
        edges = np.array(rising_edges(waves["time"], waves[name], vdd / 2))
        late = edges > DATA_START + 4e-9
        if late.sum() < 8:
            raise RuntimeError(f"the trimmed clock {name} has too few edges")
        delays.append(float(np.median(np.mod(edges[late] - DATA_START - SAMPLE_DELAY - offset, CLOCK_PERIOD))))
    return delays


def slicer_eye(waves, delays):
    """Eye at the slicer input, oriented so that light (a one) is high, over the PRBS bits.

    Bit n is nominally sampled at its bench clock edge plus the measured trim delay of its bank.
    """
    time, sent = waves["time"], bits_sent()
    eye_volts = waves["v(threshold)"] - waves["v(sig)"]
    count = len(sent)
    bank_delay = np.where(np.arange(count) % 2 == 0, delays[0], delays[1])
    centres = DATA_START + SAMPLE_DELAY + np.arange(count) * UI + bank_delay
    keep = (np.arange(count) >= PREAMBLE_BITS) & (centres + UI < time[-1])
    phases = np.linspace(-UI / 2, UI / 2, 51)
    return eye_height(time, eye_volts, centres[keep], np.array(sent)[keep], phases), time, eye_volts, centres[keep]


def energy_per_bit(waves, vdd, start, stop):
    """Supply energy per bit between start and stop, in joules: front end and sampling side."""
    time = waves["time"]
    window = (time >= start) & (time <= stop)
    if stop <= start or window.sum() < 10:
        raise ValueError(f"no waveform between {start:g} s and {stop:g} s to take the energy from")
    bits = (stop - start) / UI
    shares = {}
    for share, column in (("frontend", "i(vfrontend)"), ("sampling", "i(vslice)")):
        if column not in waves:
            raise ValueError(f"the lane wrote no {column}")
        energy = np.trapezoid(-vdd * waves[column][window], time[window]) / bits
        if not energy > 0:
            raise ValueError(f"the {share} supply delivered no energy ({energy:g} J a bit)")
        shares[share] = float(energy)
    return shares


def agreement_error(model_height, lane_height):
    """Model eye height against the transistor lane's, in percent of the lane's."""
    if not lane_height > 0:
        raise ValueError(f"the lane's eye is closed ({lane_height * 1e3:.1f} mV), so there is nothing to agree with")
    return 100 * abs(model_height - lane_height) / lane_height


@dataclass
class LaneRun:
    bw_code: int
    trims: tuple
    result: object
    eye: object
    delays: list
    energy: dict


def run_lane(folder, header, netlist, vdd, bw_code, trims, light=None):
    """One transient of the whole lane at a bandwidth code and a pair of trims, with its bits, eye and energy."""
    folder.mkdir(parents=True, exist_ok=True)
    sent = bits_sent()
    stop = DATA_START + len(sent) * UI + 1e-9
    waves = simulate(folder, deck(header, netlist, vdd, bw_code, trims[0], trims[1], stop, light))
    result = compare(received_bits(waves, vdd), sent, PREAMBLE_BITS, PERIOD)
    delays = trim_delays(waves, vdd)
    eye, time, eye_volts, centres = slicer_eye(waves, delays)
    np.savez_compressed(folder / "eye.npz", time=time, volts=eye_volts, centres=centres, ui=UI,
                        phase=eye.phase, height=eye.height, bw_code=bw_code)
    energy = energy_per_bit(waves, vdd, DATA_START + PREAMBLE_BITS * UI, DATA_START + len(sent) * UI)
    return LaneRun(bw_code, tuple(trims), result, eye, delays, energy)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "lane"),
                        help="model: block simulations, model and training; lane: the same, then the transistor lane")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 8:
        parser.error("jobs is 1 to 8")
    header, netlist, folder, vdd = environment()
    print(f"note: the gain core is simulated from its {core_source(netlist)}")

    found = study(header, netlist, vdd, folder / "model", jobs=args.jobs)
    report(found)
    if args.mode == "model":
        return

    # top code with the trims found there, then the trained code and its trims
    plans = {"top": (TOP_CODE, found.top_trims), "trained": (found.trained_code, found.trained_trims)}
    with ThreadPoolExecutor(max_workers=min(2, args.jobs)) as pool:
        futures = {name: pool.submit(run_lane, folder / name, header, netlist, vdd, code, trims)
                   for name, (code, trims) in plans.items()}
        runs = {name: future.result() for name, future in futures.items()}
    top, trained = runs["top"], runs["trained"]

    print("Lane figures, from ngspice transients of the transistors:")
    print(f"bw_code = {top.bw_code}")
    print(f"trim_even = {top.trims[0]}")
    print(f"trim_odd = {top.trims[1]}")
    print(f"bits = {top.result.bits}")
    print(f"errors = {top.result.errors}")
    print(f"unknown_bits = {top.result.unknown}")
    print(f"eye_height_mv = {top.eye.height * 1e3:.2f}")
    print(f"eye_phase_ps = {top.eye.phase * 1e12:.1f}")
    print(f"trim_delay_even_ps = {top.delays[0] * 1e12:.1f}")
    print(f"trim_delay_odd_ps = {top.delays[1] * 1e12:.1f}")
    print(f"bw_code_trained = {trained.bw_code}")
    print(f"trim_even_trained = {trained.trims[0]}")
    print(f"trim_odd_trained = {trained.trims[1]}")
    print(f"bits_trained = {trained.result.bits}")
    print(f"errors_trained = {trained.result.errors}")
    print(f"unknown_bits_trained = {trained.result.unknown}")
    print(f"eye_height_trained_mv = {trained.eye.height * 1e3:.2f}")
    frontend, sampling = trained.energy["frontend"], trained.energy["sampling"]
    print(f"energy_frontend_pj = {frontend * 1e12:.3f}")
    print(f"energy_sampling_pj = {sampling * 1e12:.3f}")
    print(f"energy_pj = {(frontend + sampling) * 1e12:.3f}")
    for suffix, run in (("", top), ("_trained", trained)):
        if not run.eye.height > 0:
            # The lane's own figures above stand; the agreement row gets no value, which signoff counts as a failure.
            print(f"note: the transistor eye at code {run.bw_code} is closed ({run.eye.height * 1e3:.1f} mV), so "
                  "there is no eye height for the model to agree with")
            continue
        model_height = found.prbs_eye_mv[run.bw_code] * 1e-3
        print(f"model_eye_height{suffix}_mv = {model_height * 1e3:.2f}")
        print(f"eye_error{suffix}_pct = {agreement_error(model_height, run.eye.height):.2f}")


if __name__ == "__main__":
    main()
