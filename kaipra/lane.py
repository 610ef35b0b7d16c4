"""Lane bench: PRBS7 from the photodiode model through every transistor block to the demultiplexer outputs."""

import argparse
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .bits import compare, interleave, logic_levels, rising_edges
from .decks import (CLOCK_PERIOD, DATA_START, EDGE, ROOT, SAMPLE_DELAY, TOP_CODE, UI, clock, core_source,
                    environment, levels, pwl, simulate)
from .eye import eye_height
from .input_range import pulse_width_distortion, window_average
from .model_bench import report, study
from .prbs import PERIOD, prbs7

PREAMBLE_BITS = 24
PRBS_BITS = 160

# The demultiplexers capture each latch output within the 1 ns it is held. The latch output changes a trim delay
# (0.24 ns at fast and the top code to 0.79 ns at slow_cold and code 0) plus the slicer's clock-to-q (0.2 ns to
# 0.35 ns) after the bench clock edge, so 1.3 ns sits inside every code's and corner's hold window.
DEMUX_DELAY = 1.3e-9

FIRST_WORD_AFTER = DATA_START + 12e-9

# Free run ahead of each lane run, on the lane's pattern: its preamble, then PRBS7 for whole periods as the data
# holds it. The integrator's remaining error, estimated from three period averages FREE_SPACING periods apart,
# must be within FREE_BOUND at the end.
FREE_PERIODS = 15
FREE_SPACING = 3
FREE_BOUND = 0.2e-3
FREE_MAX_STEP = 200e-12
# The data slicers are clocked over the last period only, from which the averages are taken. Clocked, the run
# costs about four times as much a period. The offset loop senses across the TIA's bank, so the slicers leave
# the integrator alone (under 1 uV at tt, code 3) and move sig's average by about 0.15 mV.
FREE_CLOCKED_PERIODS = 1
# The data slicers' clocks in the free run come this long after the bench clock, about the trim delay at trim 8.
FREE_TRIM_DELAY = 0.4e-9
DRIVE = "xfrontend.xoffset.drive"
# The integrator and the two other nodes of the offset loop that settle over tens of nanoseconds, because the
# pair runs at 0.15 uA: the lane starts each at its free-run average. At the operating point the mirror sat
# 2 mV off its free-run average at fast.
LOOP_STATES = ("xfrontend.xoffset.drive", "xfrontend.xoffset.mirror", "xfrontend.xoffset.tail")

# sig's windows over the compared bits
SIG_LATENCY_BITS = 4
DRIFT_SHIFT = 28


def bits_sent():
    """Preamble of ones and zeros, then PRBS7 repeated."""
    return [1, 0] * (PREAMBLE_BITS // 2) + prbs7(PRBS_BITS)


def free_bits(periods=FREE_PERIODS):
    """The lane's preamble, then PRBS7 for whole periods."""
    return [1, 0] * (PREAMBLE_BITS // 2) + prbs7(periods * PERIOD)


def free_deck(header, netlist, vdd, bw_code, periods=FREE_PERIODS):
    """The front end on the lane's pattern from the operating point at the average light, with the two data
    slicers and their latches on sig and threshold, clocked as in the lane."""
    if not FREE_CLOCKED_PERIODS <= periods:
        raise ValueError(f"a free run of {periods} periods cannot clock the slicers for {FREE_CLOCKED_PERIODS}")
    bits = free_bits(periods)
    clocked_from = DATA_START + (PREAMBLE_BITS + (periods - FREE_CLOCKED_PERIODS) * PERIOD) * UI - 2 * CLOCK_PERIOD
    start = DATA_START + SAMPLE_DELAY + FREE_TRIM_DELAY
    start += np.ceil((clocked_from - start) / CLOCK_PERIOD) * CLOCK_PERIOD
    stop = DATA_START + len(bits) * UI
    lines = [
        f"* KAIPRA lane free run, PRBS7, bw_code {bw_code}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/kp_frontend.spice"',
        f'.include "{ROOT}/benches/optical_path.spice"',
        "",
        "* supplies",
        f"Vfrontend vdd_frontend 0 {vdd}",
        f"Vslice vdd_slice 0 {vdd}",
        "",
        "* laser drive and optical path",
        f"Vdata data_source 0 PWL({pwl(bits, 0.0, 1.0)})",
        "Rdata data_source data 50",
        "Xpath data pad 0 optical_path",
        "",
        "* front end",
        "Xfrontend pad sig threshold code0 code1 code2 vdd_frontend 0 kp_frontend",
        levels("code", bw_code, 3, vdd),
        "",
        "* data slicers and latches, as in kp_slice, held in reset until the last period",
        clock("clk_even", "clk_even", 1e-9, start, vdd),
        clock("clk_odd", "clk_odd", 1e-9, start + UI, vdd),
        *(f"Xslicer_{bank} threshold sig clk_{bank} outp_{bank} outn_{bank} vdd_slice 0 kp_slicer\n"
          f"Xlatch_{bank} outn_{bank} outp_{bank} q_{bank} qn_{bank} vdd_slice 0 kp_sr_latch"
          for bank in ("even", "odd")),
        "Cw_sig sig 0 5f",
        "Cw_threshold threshold 0 5f",
        "",
        ".options klu",
        f".tran 5p {stop * 1e12:.0f}p 0 {FREE_MAX_STEP * 1e12:g}p",
        ".control",
        "save v(sig) v(threshold) " + " ".join(f"v({node})" for node in LOOP_STATES),
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata lane.txt v(sig) v(threshold) " + " ".join(f"v({node})" for node in LOOP_STATES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def period_averages(time, volts, first_bit, count):
    """Average of a waveform over each of `count` PRBS7 periods of the bits, from bit `first_bit`."""
    edges = DATA_START + (first_bit + PERIOD * np.arange(count + 1)) * UI
    if len(time) < 2 or edges[-1] > time[-1] + 1e-15 or edges[0] < time[0]:
        raise ValueError(f"the waveform from {time[0]:g} s to {time[-1]:g} s does not hold {count} periods "
                         f"from bit {first_bit}")
    cumulative = np.concatenate(([0.0], np.cumsum((volts[1:] + volts[:-1]) / 2 * np.diff(time))))
    integral = np.interp(edges, time, cumulative)
    return np.diff(integral) / (PERIOD * UI)


def remaining_error(averages, spacing):
    """How far the last of a settling series of averages may still be from where it ends.

    Three averages `spacing` apart, the last one last, give two differences. Where they shrink geometrically
    (ratio q from 0 to 1) the rest of the series is the last difference times q / (1 - q). A series that turns
    (q below 0) or does not shrink is given the larger difference, so that a run caught at its turning point
    does not pass.
    """
    averages = np.asarray(averages, dtype=float)
    if averages.ndim != 1 or len(averages) < 2 * spacing + 1 or spacing < 1:
        raise ValueError(f"{len(averages)} averages hold no three {spacing} apart")
    if not np.all(np.isfinite(averages)):
        raise ValueError("an average is not finite")
    first, middle, last = averages[-1 - 2 * spacing], averages[-1 - spacing], averages[-1]
    earlier, later = middle - first, last - middle
    if earlier != 0 and 0 <= later / earlier < 1:
        ratio = later / earlier
        return abs(later) * ratio / (1 - ratio)
    return max(abs(earlier), abs(later))


@dataclass
class FreeRun:
    loop: dict
    sig: float
    threshold: float
    remaining: float
    drive_periods: np.ndarray

    @property
    def drive(self):
        return self.loop[DRIVE]


def free_run(folder, header, netlist, vdd, bw_code, periods=FREE_PERIODS):
    """Run the front end free on the lane's pattern; the last period's averages and the remaining error."""
    folder.mkdir(parents=True, exist_ok=True)
    waves = simulate(folder, free_deck(header, netlist, vdd, bw_code, periods))
    time = waves["time"]
    for name in ("v(sig)", "v(threshold)", *(f"v({node})" for node in LOOP_STATES)):
        if name not in waves:
            raise RuntimeError(f"the free run wrote no {name}")
    loop = {node: period_averages(time, waves[f"v({node})"], PREAMBLE_BITS, periods) for node in LOOP_STATES}
    sig = period_averages(time, waves["v(sig)"], PREAMBLE_BITS, periods)
    threshold = period_averages(time, waves["v(threshold)"], PREAMBLE_BITS, periods)
    remaining = remaining_error(loop[DRIVE], FREE_SPACING)
    return FreeRun({node: float(values[-1]) for node, values in loop.items()}, float(sig[-1]), float(threshold[-1]),
                   remaining, loop[DRIVE])


def deck(header, netlist, vdd, bw_code, trim_even, trim_odd, stop, light=None, start_at=None):
    """The lane deck; light is (i_avg, i_pp) in amperes for the photodiode, or None for optical_path's own.

    start_at maps nodes to their initial conditions in volts (the offset loop's slow nodes and the slicers'
    threshold), or is None to start at the operating point with the light at its average."""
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
        *([".ic " + " ".join(f"v({node})={volts:.6f}" for node, volts in start_at.items()), ""] if start_at else []),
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


def received_bits(waves, vdd, first_word_after=FIRST_WORD_AFTER):
    time = waves["time"]
    edges = [edge for edge in rising_edges(time, waves["v(phase_even2)"], vdd / 2) if edge > first_word_after]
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
    start: dict = None
    free: object = None


def compared_windows():
    """Start and end of two one-period windows of sig over the compared bits, DRIFT_SHIFT bits apart.

    The PRBS reaches the slicers about 1 ns after the laser drive, so the windows start SIG_LATENCY_BITS into the
    compared bits. Every window of one whole period holds the same bits, so a change of mean between them is drift.
    """
    first = DATA_START + (PREAMBLE_BITS + SIG_LATENCY_BITS) * UI
    second = first + DRIFT_SHIFT * UI
    return (first, first + PERIOD * UI), (second, second + PERIOD * UI)


def window_mean(time, volts, start, end):
    if not end > start or time[0] > start or time[-1] < end:
        raise ValueError(f"the waveform from {time[0]:g} s to {time[-1]:g} s does not cover {start:g} s to {end:g} s")
    return window_average(time, volts, start, end)


def start_figures(time, sig, threshold):
    """The threshold's start less sig's mean over the first whole period of the compared bits, the change of that
    mean a period, and the pulse-width distortion of sig against the threshold over the compared bits."""
    first, second = compared_windows()
    mean = window_mean(time, sig, *first)
    drift = (window_mean(time, sig, *second) - mean) * PERIOD / DRIFT_SHIFT
    end = min(DATA_START + (len(bits_sent()) + SIG_LATENCY_BITS) * UI, time[-1])
    distortion = pulse_width_distortion(time, threshold - sig, first[0], end)
    return {"threshold_gap": float(threshold[0] - mean), "sig_drift": float(drift), "distortion_ui": float(distortion)}


def run_lane(folder, header, netlist, vdd, bw_code, trims, light=None, start_at=None):
    """One transient of the whole lane at a bandwidth code and a pair of trims, with its bits, eye and energy.

    start_at maps nodes to initial conditions in volts, or is None."""
    folder.mkdir(parents=True, exist_ok=True)
    sent = bits_sent()
    stop = DATA_START + len(sent) * UI + 1e-9
    waves = simulate(folder, deck(header, netlist, vdd, bw_code, trims[0], trims[1], stop, light, start_at))
    result = compare(received_bits(waves, vdd), sent, PREAMBLE_BITS, PERIOD)
    delays = trim_delays(waves, vdd)
    eye, time, eye_volts, centres = slicer_eye(waves, delays)
    np.savez_compressed(folder / "eye.npz", time=time, volts=eye_volts, centres=centres, ui=UI,
                        phase=eye.phase, height=eye.height, bw_code=bw_code)
    energy = energy_per_bit(waves, vdd, DATA_START + PREAMBLE_BITS * UI, DATA_START + len(sent) * UI)
    start = start_figures(waves["time"], waves["v(sig)"], waves["v(threshold)"])
    return LaneRun(bw_code, tuple(trims), result, eye, delays, energy, start)


def settled_lane(folder, header, netlist, vdd, bw_code, trims):
    """The free run, then the lane from its last period's averages of the offset loop's slow nodes and of sig.

    The threshold is a low-pass of sig with a time constant over 1 us, far longer than the free run, so it
    starts where it settles, at sig's average, rather than at its own average.
    """
    free = free_run(folder / "free", header, netlist, vdd, bw_code)
    if not free.remaining <= FREE_BOUND:
        averages = ", ".join(f"{value * 1e3:.3f}" for value in free.drive_periods)
        raise RuntimeError(f"the free run at bw_code {bw_code} leaves the integrator up to "
                           f"{free.remaining * 1e3:.3f} mV from where it settles, over the {FREE_BOUND * 1e3:g} mV "
                           f"bound (period averages {averages} mV)")
    run = run_lane(folder, header, netlist, vdd, bw_code, trims, start_at={**free.loop, "threshold": free.sig})
    run.free = free
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("model", "lane"),
                        help="model: block simulations, model and training; lane: the same, then the transistor lane")
    args = parser.parse_args(argv)
    header, netlist, folder, vdd = environment()
    print(f"note: the gain core is simulated from its {core_source(netlist)}")

    found = study(header, netlist, vdd, folder / "model")
    report(found)
    if args.mode == "model":
        return

    # top code with the trims found there, then the trained code and its trims, one run at a time
    top = settled_lane(folder / "top", header, netlist, vdd, TOP_CODE, found.top_trims)
    trained = settled_lane(folder / "trained", header, netlist, vdd, found.trained_code, found.trained_trims)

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

    print("Start of each lane run, from its free run:")
    for suffix, run in (("_top", top), ("_trained", trained)):
        print(f"free_periods{suffix} = {len(run.free.drive_periods)}")
        print(f"free_remaining{suffix}_uv = {run.free.remaining * 1e6:.1f}")
        print(f"start_drive{suffix}_v = {run.free.drive:.5f}")
        print(f"start_threshold{suffix}_v = {run.free.sig:.5f}")
        print(f"threshold_gap{suffix}_mv = {run.start['threshold_gap'] * 1e3:.3f}")
        print(f"sig_drift{suffix}_mv = {run.start['sig_drift'] * 1e3:.3f}")
        print(f"decision_pwd{suffix}_ui = {run.start['distortion_ui']:.4f}")
    runs = (top, trained)
    print(f"threshold_gap_mv = {max(abs(run.start['threshold_gap']) for run in runs) * 1e3:.3f}")
    print(f"sig_drift_mv = {max(abs(run.start['sig_drift']) for run in runs) * 1e3:.3f}")
    print(f"decision_pwd_ui = {max(run.start['distortion_ui'] for run in runs):.4f}")


if __name__ == "__main__":
    main()
