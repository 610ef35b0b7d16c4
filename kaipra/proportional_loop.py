"""Proportional path on transistors: the front end and the recovered-clock slice at held oscillator codes.

The ring starts a quarter UI late against the eye's centre and only the proportional legs move it. We record the
phase of the even data clock at its slicer against time, the time to lock, the dither, and the bits that a free
PRBS7 generator, seeded from the received bits, finds in the data demultiplexers' outputs.
"""

import argparse
import csv
import re
import sys
from dataclasses import dataclass

import numpy as np

from .bits import rising_edges
from .decks import DATA_START, ROOT, UI, core_source, environment, levels, pwl, read_table, simulate
from .input_range import zero_crossings
from .lane import FREE_BOUND, PREAMBLE_BITS, free_run, received_bits
from .prbs import prbs7

# The slicers sample about 35 ps after their clock edges, so the loop settles about 0.07 UI before the centre
# taken from the crossings, and the pull-in from a quarter UI covers about a third of a UI at the proportional
# path's net slew of about 850 ppm, 200 ns at tt. The lock figure needs a 40-period tail after it.
BITS = 640
START_OFFSET_UI = 0.25
# Every ring node starts at a rail, alternating round the ring as in the clocking bench, so the noiseless ring
# does not sit at its metastable point and its phase does not hang on the simulator's round-off
RING_INSTANCE = "xslice.xdco"
RING_VOLTS = 1.2
RING_START = {"vring": 1, "ring_p0": 1, "ring_n0": 0, "ring_p1": 0, "ring_n1": 1, "ring_p2": 1, "ring_n2": 0,
              "ring_p3": 0, "ring_n3": 1}


def ring_ic(instance=RING_INSTANCE, volts=RING_VOLTS):
    return {f"{instance}.{node}": volts * level for node, level in RING_START.items()}


def missing_ring_nodes(ring_cell, nodes=RING_START):
    """Start nodes that the ring's subcircuit does not name; ngspice ignores an .ic on a node that does not exist."""
    body = re.search(r"(?ms)^\.subckt kp_ring_dco\b.*?^\.ends", ring_cell)
    if not body:
        raise ValueError("no kp_ring_dco subcircuit to start")
    names = set(re.findall(r"[\w.]+", body.group(0).lower()))
    return sorted(node for node in nodes if node not in names)


PRE_RUN = 12e-9
RESET_END = 3e-9
# Lock: from the first clock edge after which the phase stays within LOCK_BAND of its mean over the last
# TAIL_PERIODS periods, and the line fitted through those periods moves less than half the band across them
LOCK_BAND_UI = 0.05
TAIL_PERIODS = 40
# Words before this are dropped, because the divider and the demultiplexers come out of reset
FIRST_WORD_AFTER = 12e-9
# consecutive bits that must follow the PRBS7 recurrence before the generator is seeded
SEED_CHECK = 16


@dataclass
class Lock:
    time: float
    index: int


@dataclass
class Tail:
    mean: float
    rms: float
    peak_to_peak: float
    drift: float


@dataclass
class BitCount:
    seeded_at: int
    checked: int
    errors: int


def wrap(values, span):
    """Values moved into (-span/2, span/2] by whole spans."""
    values = np.asarray(values, dtype=float)
    return values - span * np.floor(values / span + 0.5)


def eye_centre(crossings, ui=UI):
    """Phase of the eye's centre modulo one UI, half a UI after the circular mean of the data's crossings."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or len(crossings) < 8 or not np.all(np.isfinite(crossings)):
        raise ValueError(f"{len(np.atleast_1d(crossings))} crossings give no eye centre; at least 8 finite are needed")
    angles = 2 * np.pi * np.mod(crossings, ui) / ui
    mean = np.arctan2(np.sin(angles).mean(), np.cos(angles).mean())
    if np.hypot(np.sin(angles).mean(), np.cos(angles).mean()) < 0.5:
        raise ValueError("the data's crossings are spread over the whole UI, so there is no eye centre")
    return float(np.mod(mean * ui / (2 * np.pi) + ui / 2, ui))


def phase_errors(edges, centre, ui=UI):
    """Each clock edge's distance from the eye's centre, in seconds, positive when the clock is late."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) == 0 or not np.all(np.isfinite(edges)):
        raise ValueError("no clock edges to take the phase of")
    return wrap(edges - centre, ui)


def tail(edges, errors, periods=TAIL_PERIODS):
    """Mean, rms, peak-to-peak and fitted drift of the phase over the last `periods` edges."""
    edges, errors = np.asarray(edges, dtype=float), np.asarray(errors, dtype=float)
    if edges.shape != errors.shape or edges.ndim != 1:
        raise ValueError("edges and phase errors differ in shape")
    if len(errors) < periods + 1:
        raise ValueError(f"{len(errors)} edges are too few for a {periods}-edge tail")
    final = errors[-periods:]
    drift = np.polyfit(edges[-periods:] - edges[-periods], final, 1)[0] * (edges[-1] - edges[-periods])
    return Tail(float(final.mean()), float(final.std()), float(final.max() - final.min()), float(drift))


def lock(edges, errors, band=LOCK_BAND_UI * UI, periods=TAIL_PERIODS):
    """The first edge after which the phase stays in the band about the tail's mean, with the tail's fitted drift
    under half the band."""
    found = tail(edges, errors, periods)
    errors = np.asarray(errors, dtype=float)
    if abs(found.drift) > band / 2:
        raise ValueError(f"the phase drifts {found.drift * 1e12:.1f} ps over the last {periods} edges, more than half "
                         f"the {band * 1e12:.0f} ps band, so it is not locked")
    outside = np.nonzero(np.abs(errors - found.mean) > band)[0]
    if len(outside) and outside[-1] >= len(errors) - periods:
        raise ValueError(f"the phase leaves the {band * 1e12:.0f} ps band within the last {periods} edges, so it is "
                         "not locked")
    index = int(outside[-1] + 1) if len(outside) else 0
    return Lock(float(np.asarray(edges)[index]), index)


def prbs7_count(bits, check=SEED_CHECK):
    """Seed a PRBS7 generator at the first place where `check` bits follow the recurrence, then count the bits
    that differ from it; an unknown bit (None) counts as an error."""
    bits = list(bits)
    for start in range(len(bits) - check - 7 + 1):
        window = bits[start:start + 7 + check]
        # all zeros follow the recurrence too, and are what a stuck slicer gives
        if any(bit is None for bit in window) or not any(window):
            continue
        if all(window[n] == window[n - 7] ^ window[n - 6] for n in range(7, len(window))):
            break
    else:
        raise ValueError(f"no {7 + check} received bits in a row follow PRBS7")
    seed = 0
    for bit in bits[start:start + 7]:
        seed = (seed << 1) | bit
    expected = prbs7(len(bits) - start - 7, seed)
    received = bits[start + 7:]
    errors = sum(got != wanted for got, wanted in zip(received, expected))
    return BitCount(start, len(received), errors)


def data_delay(ring_edge, centre):
    """How late the data starts so that the ring's even clock edge, at its slicer, comes START_OFFSET_UI after the
    eye's centre, which lies at `centre` modulo one UI when the data are not delayed."""
    return float(np.mod(ring_edge - START_OFFSET_UI * UI - centre, UI))


def sent_bits():
    return [1, 0] * (PREAMBLE_BITS // 2) + prbs7(BITS)


def shifted_pwl(bits, delay):
    """The lane's laser drive, `delay` later."""
    pairs = pwl(bits, 0.0, 1.0).split()
    return " ".join(f"{float(time[:-1]) + delay * 1e12:.1f}p {volts}" if index else f"{time} {volts}"
                    for index, (time, volts) in enumerate(zip(pairs[::2], pairs[1::2])))


def enable_source(vdd, start):
    """pd_enable, low until `start` as the logic holds it while no transitions arrive; always low without data."""
    if start is None:
        return "Venable pd_enable 0 0"
    return f"Venable pd_enable 0 PWL(0 0 {start * 1e12:.0f}p 0 {start * 1e12 + 40:.0f}p {vdd})"


def deck(header, netlist, vdd, codes, bw_code, trims, stop, delay=0.0, start_at=None, data=True):
    coarse, fine = codes
    lines = [
        f"* KAIPRA proportional loop, coarse {coarse}, fine {fine}, bw_code {bw_code}, trims {trims[0]} and {trims[1]}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/kp_frontend.spice"',
        f'.include "{ROOT}/cells/kp_slice_cdr.spice"',
        f'.include "{ROOT}/benches/optical_path.spice"',
        f'.include "{ROOT}/benches/logic_load.spice"',
        "",
        "* supplies",
        f"Vfrontend vdd_frontend 0 {vdd}",
        f"Vslice vdd_slice 0 {vdd}",
        f"Vdco vdd_dco 0 {vdd}",
        f"Vedge vdd_edge 0 {vdd}",
        "",
        "* laser drive and optical path",
        f"Vdata data_source 0 PWL({shifted_pwl(sent_bits() if data else [], delay)})",
        "Rdata data_source data 50",
        "Xpath data pad 0 optical_path",
        "",
        "* front end",
        "Xfrontend pad sig threshold code0 code1 code2 vdd_frontend 0 kp_frontend",
        levels("code", bw_code, 3, vdd),
        "",
        "* oscillator codes, divider out of reset, phase detector enabled as the data arrive",
        levels("coarse", coarse, 5, vdd),
        levels("fine", fine, 9, vdd),
        enable_source(vdd, DATA_START + delay if data else None),
        f"Vreset reset_n 0 PWL(0 0 {RESET_END * 1e12:.0f}p 0 {RESET_END * 1e12 + 40:.0f}p {vdd})",
        levels("trim_even", trims[0], 4, vdd),
        levels("trim_odd", trims[1], 4, vdd),
        "",
        "* sampling side on the recovered clock",
        "Xslice sig threshold coarse0 coarse1 coarse2 coarse3 coarse4",
        "+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 pd_enable reset_n",
        "+ trim_even0 trim_even1 trim_even2 trim_even3 trim_odd0 trim_odd1 trim_odd2 trim_odd3 code0 code1 code2",
        "+ data_even0 data_even1 data_even2 data_even3 data_odd0 data_odd1 data_odd2 data_odd3",
        "+ edge_even0 edge_even1 edge_even2 edge_even3 edge_odd0 edge_odd1 edge_odd2 edge_odd3 phase_even2",
        "+ vdd_slice vdd_dco vdd_edge 0 kp_slice_cdr",
        *(f"Xload_{kind}_{bank}{bit} {kind}_{bank}{bit} vdd_slice 0 logic_load"
          for kind in ("data", "edge") for bank in ("even", "odd") for bit in range(4)),
        "",
        ".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in {**(start_at or {}), **ring_ic()}.items()),
        ".options klu",
        f".tran 5p {stop * 1e12:.0f}p 0 10p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt v(sig) v(threshold) v(xslice.clk0) v(xslice.clk_even) v(phase_even2) "
        "v(xslice.early_even) v(xslice.late_even) v(xslice.early_odd) v(xslice.late_odd) "
        "i(vdco) i(vedge) " + " ".join(f"v(data_{bank}{bit})" for bank in ("even", "odd") for bit in range(4)),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_start(folder, header, netlist, vdd, codes, bw_code, trims):
    """A short run of the slice in the dark with the phase detector off: the ring's first even-clock edge at its
    slicer after PRE_RUN / 2."""
    folder.mkdir(parents=True, exist_ok=True)
    waves = simulate(folder, deck(header, netlist, vdd, codes, bw_code, trims, PRE_RUN, data=False))
    time = waves["time"]
    slicer = np.array(rising_edges(time, waves["v(xslice.clk_even)"], vdd / 2))
    slicer = slicer[slicer > PRE_RUN / 2]
    if len(slicer) < 3:
        raise RuntimeError(f"the ring gave {len(slicer)} clock edges after {PRE_RUN / 2 * 1e9:g} ns; it does not run")
    return float(slicer[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--coarse", type=int, required=True, help="coarse code, 0 to 31")
    parser.add_argument("--fine", type=int, required=True, help="fine code, 0 to 511")
    parser.add_argument("--code", type=int, default=3, help="bw_code, 0 to 7")
    parser.add_argument("--trims", type=int, nargs=2, default=(8, 8), metavar=("EVEN", "ODD"))
    args = parser.parse_args(argv)
    if not (0 <= args.coarse <= 31 and 0 <= args.fine <= 511 and 0 <= args.code <= 7
            and all(0 <= trim <= 15 for trim in args.trims)):
        parser.error("codes out of range: coarse 0 to 31, fine 0 to 511, bw_code 0 to 7, trims 0 to 15")
    header, netlist, folder, vdd = environment()
    print(f"note: the gain core is simulated from its {core_source(netlist)}")
    missing = missing_ring_nodes((ROOT / "cells" / "kp_ring_dco.spice").read_text())
    if missing:
        sys.exit(f"kp_ring_dco has no node {', '.join(missing)} to start the ring from")
    codes, trims = (args.coarse, args.fine), tuple(args.trims)

    free = free_run(folder / "free", header, netlist, vdd, args.code)
    if not free.remaining <= FREE_BOUND:
        sys.exit(f"the free run leaves the integrator {free.remaining * 1e3:.3f} mV from where it settles")
    free_waves = read_table(folder / "free")
    free_crossings = zero_crossings(free_waves["time"], free_waves["v(threshold)"] - free_waves["v(sig)"])
    free_centre = eye_centre(free_crossings[free_crossings > DATA_START + PREAMBLE_BITS * UI])
    edge = ring_start(folder / "ring", header, netlist, vdd, codes, args.code, trims)
    delay = data_delay(edge, free_centre)

    stop = DATA_START + delay + len(sent_bits()) * UI + 2e-9
    (folder / "loop").mkdir(parents=True, exist_ok=True)
    waves = simulate(folder / "loop", deck(header, netlist, vdd, codes, args.code, trims, stop, delay,
                                           {**free.loop, "threshold": free.sig}))
    time = waves["time"]
    first_data = DATA_START + delay + 2e-9
    found_crossings = zero_crossings(time, waves["v(threshold)"] - waves["v(sig)"])
    centre = eye_centre(found_crossings[found_crossings > first_data])
    edges = np.array(rising_edges(time, waves["v(xslice.clk_even)"], vdd / 2))
    edges = edges[edges > first_data]
    errors = phase_errors(edges, centre)
    settled = tail(edges, errors)
    try:
        found = lock(edges, errors)
    except ValueError as reason:
        found = None
        print(f"lock: {reason}")
    count = prbs7_count(received_bits(waves, vdd, FIRST_WORD_AFTER))

    with open(folder / "phase_trace.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["time_ns", "phase_ui"])
        writer.writerows((f"{t * 1e9:.4f}", f"{e / UI:.4f}") for t, e in zip(edges, errors))

    print("Proportional loop, from one ngspice transient of the transistors:")
    print(f"coarse = {args.coarse}")
    print(f"fine = {args.fine}")
    print(f"bw_code = {args.code}")
    print(f"data_delay_ps = {delay * 1e12:.1f}")
    print(f"start_phase_ui = {errors[0] / UI:.3f}")
    print(f"locked = {int(found is not None)}")
    print(f"lock_ns = {(found.time - first_data) * 1e9:.2f}" if found else "lock_ns = none")
    print(f"lock_ui = {(found.time - first_data) / UI:.0f}" if found else "lock_ui = none")
    print(f"tail_phase_ui = {settled.mean / UI:.3f}")
    print(f"tail_drift_ui = {settled.drift / UI:.3f}")
    print(f"dither_rms_ps = {settled.rms * 1e12:.2f}")
    print(f"dither_pp_ps = {settled.peak_to_peak * 1e12:.2f}")
    print(f"bits = {count.checked}")
    print(f"errors = {count.errors}")
    print(f"seeded_at_bit = {count.seeded_at}")
    window = time > (found.time if found else edges[-TAIL_PERIODS])
    for share, column in (("dco", "i(vdco)"), ("edge", "i(vedge)")):
        average = -np.trapezoid(waves[column][window], time[window]) / (time[window][-1] - time[window][0])
        print(f"current_{share}_ma = {average * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
