"""Block simulations at one corner that feed the model: pulse responses, noise, clock-trim delays and slicer figures."""

import math
import re
import resource
import time as clock_time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .bits import logic_levels, rising_edges
from .decks import DATA_START, ROOT, UI, clock, levels, pwl, simulate

CODES = range(8)
TRIMS = 16
OPTICAL_PATH = ROOT / "benches" / "optical_path.spice"
SLICER_LOAD = ROOT / "benches" / "slicer_load.spice"
PARENTS = {"kp_frontend": ROOT / "cells" / "kp_frontend.spice"}
SLICE = ROOT / "cells" / "kp_slice.spice"

# pulse response
BITS_BEFORE = 4
PULSE_SPAN_UI = 40
PULSE_LEAD_UI = 2
PULSE_STEP = 2e-12
# The step is set by the truncation error, not by a fixed limit. A 10 ps limit with ngspice's default trtol of 7
# held every step at 10 ps and moved the tt pulse by 0.2 mV of 300 mV against 5 ps; 20 ps moved a closed code's
# eye centre by 6.5 ps at slow_cold and took trim_tracking past its row. A trtol of 0.05 under a 50 ps limit
# takes short steps on the edges and long ones on the tail: at slow it kept codes 0 and 7 within 0.06 mV and
# 0.28 mV of the 10 ps runs at every sample in a third of the steps (doc/failures.rst, Pulse decks at a longer
# step).
PULSE_MAX_STEP = 50e-12
PULSE_TRTOL = 0.05

# noise
NOISE_LOW = 1e5
NOISE_HIGH = 1e10
INPUT_NOISE_HIGH = 1.5e9
MIN_TRANSIMPEDANCE = 100.0

# clock trim
CLOCK_PERIOD = 1e-9
CLOCK_START = 0.5e-9
TRIM_CYCLES = 6
# The off trim plates float and pump down over the first few edges, so the median starts after three periods.
SETTLE_PERIODS = 3
TRIM_SLICER_COMMON = 0.9
TRIM_MAX_STEP = 10e-12
# Late edges that differ by more than this are not a settled buffer, so the run is rejected.
TRIM_SPREAD = 10e-12
# A clock's edges fix its delay only modulo the period, so delays are read in this window. The trimmed clock runs
# from about 0.29 ns (fast, code 7, trim 0) to about 1 ns (slow, code 0, trim 11).
DELAY_WINDOW_START = 150e-12

# slicer
DECISION_LEVEL = 10e-3
DECISION_CYCLES = 3
RAMP_SPAN = 25e-3
RAMP_STEP = 1e-3
# The threshold's source is kp_offset_loop's low-pass of sig: XRF is 295 kOhm and XCF 3.44 pF at tt.
THRESHOLD_RESISTANCE = 295e3
THRESHOLD_CAPACITANCE = 3.44e-12
SIGNAL_RESISTANCE = 150
DEMUX_LOAD = 5e-15
SLICER_MAX_STEP = 5e-12

# ngspice lines that void a run even when it exits cleanly
VOID = re.compile(r"failed!|simulation\(s\) aborted|interrupted due to error|no such command|"
                  r"is not a valid .* line, ignored|undefined parameter|unable to open|too (few|many) parameters|"
                  r"unknown subckt|could not find|not available or has zero length", re.IGNORECASE)


@dataclass
class PulseResponse:
    code: int
    time: np.ndarray
    volts: np.ndarray
    common_mode: float

    @property
    def peak(self):
        return float(np.max(self.volts))

    @property
    def peak_time(self):
        return float(self.time[int(np.argmax(self.volts))])


@dataclass
class NoiseFigures:
    code: int
    output_v: float
    input_a: float


@dataclass
class SlicerFigures:
    common_mode: float
    decided: bool
    offset_v: float = math.nan
    sensitivity_v: float = math.nan
    decision_time_one_s: float = math.nan
    decision_time_zero_s: float = math.nan
    note: str = ""


@dataclass
class Characterisation:
    pulses: dict
    noise: dict
    delays: np.ndarray
    slicer: dict
    lost_clocks: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    cpu_seconds: dict = field(default_factory=dict)


# deck helpers

def _includes(header, netlist, *extra):
    header, netlist = Path(header).resolve(), Path(netlist).resolve()
    lines = [f'.include "{header}"', f'.include "{netlist}"']
    defined = set(re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.IGNORECASE | re.MULTILINE))
    for name in extra:
        if name in PARENTS and name.lower() not in {cell.lower() for cell in defined}:
            lines.append(f'.include "{PARENTS[name]}"')
    return lines


def _code_sources():
    """The three code lines, each a source whose level a parameter sets, so that one run steps the codes."""
    return [".param " + " ".join(f"code{bit}_level=0" for bit in range(3)),
            *(f"Vcode{bit} code{bit} 0 {{code{bit}_level}}" for bit in range(3))]


def _set_code(code, vdd):
    return [f"alterparam code{bit}_level = {vdd if code >> bit & 1 else 0}" for bit in range(3)]


def _transient(step, stop, max_step, vectors, table):
    # KLU runs the front-end transients about a quarter faster than the default solver. It stays out of .noise.
    return ["reset", f"tran {step * 1e12:g}p {stop * 1e12:.1f}p 0 {max_step * 1e12:g}p",
            f"wrdata {table}.txt " + " ".join(vectors)]


def _control(vectors, steps):
    """A .control block that saves `vectors` and then runs each step's lines, one ngspice run for every step."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    if vectors:
        lines.append("save " + " ".join(vectors))
    for step in steps:
        lines += step
    return lines + [".endc", ".end"]


def _run(folder, text, what, tables):
    """Run one deck and return its tables by name; any ngspice complaint voids it."""
    # simulate() names every deck lane.sp, so each deck gets a folder of its own.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = simulate(folder, text, tables)
    except (RuntimeError, ValueError) as failure:
        raise RuntimeError(f"{what}: {failure}") from None
    log = (folder / "lane.log").read_text(errors="replace")
    void = [line.strip() for line in log.splitlines() if VOID.search(line)]
    if void:
        raise RuntimeError(f"{what}: ngspice said '{void[0]}'; see {folder / 'lane.log'}")
    for name, waves in found.items():
        for vector, values in waves.items():
            if not np.all(np.isfinite(values)):
                raise RuntimeError(f"{what}: {vector} in {name} holds NaN or infinite values")
    return found, log


def _column(waves, name, what):
    if name not in waves:
        raise RuntimeError(f"{what}: ngspice wrote no {name}")
    return waves[name]


def _slice_wire(node):
    """Wire estimate that kp_slice places on one of its nets, in farads."""
    units = {"f": 1e-15, "p": 1e-12}
    for line in SLICE.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] == node:
            value = words[3].lower()
            return float(value[:-1]) * units[value[-1]] if value[-1] in units else float(value)
    raise RuntimeError(f"kp_slice places no wire estimate on {node}")


def _codes(codes):
    codes = list(codes)
    if not codes or any(code not in CODES for code in codes) or len(set(codes)) != len(codes):
        raise ValueError(f"codes are distinct values from 0 to 7, not {codes}")
    return codes


# pulse response

def pulse_deck(header, netlist, vdd, codes=CODES):
    """One run for every code: two copies of the front end, one bit of light among zeros and all zeros."""
    codes = _codes(codes)
    start = DATA_START + BITS_BEFORE * UI
    stop = start + PULSE_SPAN_UI * UI
    count = BITS_BEFORE + PULSE_SPAN_UI + 2
    bits = {"pulse": [0] * BITS_BEFORE + [1] + [0] * (count - BITS_BEFORE - 1), "zeros": [0] * count}
    lines = [f"* KAIPRA pulse responses at bw_codes {', '.join(map(str, codes))}",
             *_includes(header, netlist, "kp_frontend"),
             f'.include "{OPTICAL_PATH}"',
             f'.include "{SLICER_LOAD}"',
             "",
             "* supplies and code",
             f"Vfrontend vdd_frontend 0 {vdd}",
             f"Vslicer vdd_slicer 0 {vdd}",
             *_code_sources(),
             "",
             "* the four slicers held in reset",
             "Vclock clock_hold 0 0"]
    for copy, pattern in bits.items():
        lines += ["",
                  f"* {'one bit of light among zeros' if copy == 'pulse' else 'all zeros'}",
                  f"V{copy} {copy}_source 0 PWL({pwl(pattern, 0.0, 1.0)})",
                  f"R{copy} {copy}_source {copy}_data 50",
                  f"Xpath_{copy} {copy}_data {copy}_pad 0 optical_path",
                  f"Xfrontend_{copy} {copy}_pad {copy}_sig {copy}_threshold code0 code1 code2 vdd_frontend 0 kp_frontend",
                  f"Xslicers_{copy} {copy}_sig {copy}_threshold clock_hold clock_hold clock_hold clock_hold "
                  f"vdd_slicer 0 slicer_load"]
    vectors = [f"v({copy}_{node})" for copy in bits for node in ("sig", "threshold")]
    steps = [[f"* bw_code {code}", *_set_code(code, vdd),
              *_transient(PULSE_STEP, stop, PULSE_MAX_STEP, vectors, f"pulse_code{code}")] for code in codes]
    return "\n".join(lines + ["", f".options klu trtol={PULSE_TRTOL:g}", *_control(vectors, steps)]) + "\n"


def _pulse(waves, code):
    what = f"pulse response at bw_code {code}"
    time = waves["time"]
    pulse_eye = _column(waves, "v(pulse_threshold)", what) - _column(waves, "v(pulse_sig)", what)
    zeros_eye = _column(waves, "v(zeros_threshold)", what) - _column(waves, "v(zeros_sig)", what)
    difference = pulse_eye - zeros_eye

    start = DATA_START + BITS_BEFORE * UI
    if time[-1] < start + PULSE_SPAN_UI * UI - 1e-12:
        raise RuntimeError(f"{what}: the run stopped at {time[-1]:g} s")
    held = (time > DATA_START - 1e-9) & (time < DATA_START)
    if held.sum() < 10:
        raise RuntimeError(f"{what}: too few points with the data held at mid level")
    common_mode = float(np.median(_column(waves, "v(zeros_sig)", what)[held]))

    # The two copies see the same drive up to the pulsed bit. If they differ there, the front end has more
    # than one operating point or the deck is broken, and neither gives a pulse.
    before = time < start
    if np.max(np.abs(difference[before])) > 1e-4:
        sigs = [float(_column(waves, f"v({copy}_sig)", what)[0]) for copy in ("pulse", "zeros")]
        raise RuntimeError(f"{what}: the two identical copies differ by {np.max(np.abs(difference[before])):.3g} V "
                           f"before the pulsed bit (sig starts at {sigs[0]:.4f} V and {sigs[1]:.4f} V)")

    grid = np.arange(-PULSE_LEAD_UI * UI, PULSE_SPAN_UI * UI + PULSE_STEP / 2, PULSE_STEP)
    volts = np.interp(start + grid, time, difference)
    peak, dip = float(np.max(volts)), float(np.min(volts))
    if not peak > 1e-4:
        raise RuntimeError(f"{what}: no pulse at the slicer input (peak {peak * 1e3:.3g} mV)")
    if -dip > peak:
        raise RuntimeError(f"{what}: the pulse is inverted ({dip * 1e3:.1f} mV against {peak * 1e3:.1f} mV)")
    return PulseResponse(code, grid, volts, common_mode)


def pulse_responses(header, netlist, vdd, folder, codes=CODES):
    """Response at the slicer input to one bit of light against all zeros, for each code, from one ngspice run.

    The pulse is threshold - sig, so a one is positive, on a time axis from the start of the pulsed bit at the
    laser drive. The common mode is sig with the data held at mid level (67 uA).
    """
    codes = _codes(codes)
    tables, _ = _run(Path(folder) / "pulse", pulse_deck(header, netlist, vdd, codes), "pulse responses",
                     [f"pulse_code{code}" for code in codes])
    return {code: _pulse(tables[f"pulse_code{code}"], code) for code in codes}


# noise

def noise_deck(header, netlist, vdd, codes=CODES):
    codes = _codes(codes)
    lines = [f"* KAIPRA front-end noise at bw_codes {', '.join(map(str, codes))}",
             *_includes(header, netlist, "kp_frontend"),
             f'.include "{SLICER_LOAD}"',
             "",
             "* supplies and code",
             f"Vfrontend vdd_frontend 0 {vdd}",
             f"Vslicer vdd_slicer 0 {vdd}",
             *_code_sources(),
             "",
             "* photodiode at the mid level",
             "Cpd pad 0 100f",
             "Ipd 0 pad dc 67u ac 1",
             "",
             "Xfrontend pad sig threshold code0 code1 code2 vdd_frontend 0 kp_frontend",
             "",
             "* the four slicers, held in reset",
             "Vclock clock_hold 0 0",
             "Xslicers sig threshold clock_hold clock_hold clock_hold clock_hold vdd_slicer 0 slicer_load",
             ""]
    steps = []
    for index, code in enumerate(codes):
        # each code's two noise analyses make four plots, the spectra first: noise1 to noise4 for the first code
        first = 4 * index + 1
        steps.append([f"* bw_code {code}", *_set_code(code, vdd), "reset",
                      # A chain without gain would refer its output noise to an absurd input figure.
                      "ac lin 1 1e8 1e8",
                      "let transimpedance = mag(v(sig))",
                      f"if transimpedance lt {MIN_TRANSIMPEDANCE:g}",
                      f'  echo "Error: transimpedance at 100 MHz is $&transimpedance ohm at bw_code {code}, '
                      'too low to refer noise to the input"',
                      "  quit 1",
                      "end",
                      "* differential at the slicer, then sig alone for the input-referred figure",
                      f"noise v(threshold,sig) Ipd dec 50 {NOISE_LOW:g} {NOISE_HIGH:g}",
                      f"noise v(sig) Ipd dec 50 {NOISE_LOW:g} {NOISE_HIGH:g}",
                      f"setplot noise{first + 2}",
                      f"let output_spectrum = noise{first}.onoise_spectrum",
                      "let input_spectrum = inoise_spectrum",
                      f"wrdata noise_code{code}.txt output_spectrum input_spectrum"])
    return "\n".join(lines + _control([], steps)) + "\n"


def band_rms(frequency, density, low, high):
    """RMS of a noise density (unit per root hertz) from low to high, power-law between points as ngspice does."""
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise ValueError("a noise spectrum needs equal 1-D arrays of at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(density <= 0):
        raise ValueError("a noise spectrum needs rising positive frequencies and positive densities")
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise ValueError(f"the band {low:g} Hz to {high:g} Hz is outside the spectrum")
    power = density ** 2
    total = 0.0
    for k in range(len(frequency) - 1):
        f1, f2 = max(frequency[k], low), min(frequency[k + 1], high)
        if f2 <= f1:
            continue
        slope = math.log(power[k + 1] / power[k]) / math.log(frequency[k + 1] / frequency[k])
        start = power[k] * (f1 / frequency[k]) ** slope
        if abs(slope + 1) < 1e-9:
            total += start * f1 * math.log(f2 / f1)
        else:
            total += start * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return math.sqrt(total)


def output_noise(header, netlist, vdd, folder, codes=CODES):
    """Noise at the slicer input (threshold - sig, V rms, 100 kHz to 10 GHz) and referred to the photodiode
    (A rms, 100 kHz to 1.5 GHz), at the 67 uA operating point, for each code, from one ngspice run."""
    codes = _codes(codes)
    what = "front-end noise"
    tables, _ = _run(Path(folder) / "noise", noise_deck(header, netlist, vdd, codes), what,
                     [f"noise_code{code}" for code in codes])
    found = {}
    for code in codes:
        waves = tables[f"noise_code{code}"]
        frequency = _column(waves, "frequency", what)
        try:
            output = band_rms(frequency, _column(waves, "output_spectrum", what), NOISE_LOW, NOISE_HIGH)
            referred = band_rms(frequency, _column(waves, "input_spectrum", what), NOISE_LOW, INPUT_NOISE_HIGH)
        except ValueError as failure:
            raise RuntimeError(f"{what} at bw_code {code}: {failure}") from None
        found[code] = NoiseFigures(code, output, referred)
    return found


# clock trim

def trim_deck(header, netlist, vdd, codes=CODES, common_mode=TRIM_SLICER_COMMON):
    codes = _codes(codes)
    stop = CLOCK_START + TRIM_CYCLES * CLOCK_PERIOD
    wire = _slice_wire("clk_even")
    lines = [f"* KAIPRA clock-trim delays at bw_codes {', '.join(map(str, codes))}, every trim code",
             *_includes(header, netlist),
             "",
             "* supply, code and slicer inputs",
             f"Vslice vdd_slice 0 {vdd}",
             *_code_sources(),
             f"Vcommon common 0 {common_mode:g}"]
    for trim in range(TRIMS):
        lines += ["",
                  f"* trim {trim}",
                  clock(f"clock{trim}", f"clock_in{trim}", CLOCK_PERIOD, CLOCK_START, vdd),
                  levels(f"trim{trim}_", trim, 4, vdd),
                  f"Xtrim{trim} clock_in{trim} clk{trim} " + " ".join(f"trim{trim}_{bit}" for bit in range(4))
                  + " code0 code1 code2 vdd_slice 0 kp_clock_trim",
                  f"Xslicer{trim} common common clk{trim} outp{trim} outn{trim} vdd_slice 0 kp_slicer",
                  f"Cw_clk{trim} clk{trim} 0 {wire * 1e15:g}f"]
    vectors = [f"v(clk{trim})" for trim in range(TRIMS)]
    steps = [[f"* bw_code {code}", *_set_code(code, vdd),
              *_transient(TRIM_MAX_STEP, stop, TRIM_MAX_STEP, vectors, f"trim_code{code}")] for code in codes]
    return "\n".join(lines + ["", ".options klu", *_control(vectors, steps)]) + "\n"


def edge_delays(time, volts, vdd, start=CLOCK_START, period=CLOCK_PERIOD, settle=SETTLE_PERIODS):
    """Median delay from the start of a bench clock edge to the clock crossing vdd/2, over the edges after
    `settle` periods.

    The delay is taken modulo the period, about the late edges' own circular mean, so a delay close to a whole
    period does not split into values near 0 and near the period, and then placed in the period from
    DELAY_WINDOW_START. A slow trim node can swallow the first bench edge, so the output's edges cannot simply be
    counted off against the bench's.
    """
    edges = np.array(rising_edges(time, volts, vdd / 2))
    late = edges[edges > start + settle * period]
    if len(late) < 3:
        raise ValueError(f"the clock has {len(late)} rising edges after {settle} periods, too few to measure")
    angles = 2 * np.pi * (late - start) / period
    centre = np.angle(np.mean(np.exp(1j * angles))) * period / (2 * np.pi)
    delays = centre + (np.mod(late - start - centre + period / 2, period) - period / 2)
    if np.ptp(delays) > TRIM_SPREAD:
        raise ValueError(f"the delay moves by {np.ptp(delays) * 1e12:.1f} ps over the late edges")
    return float(np.mod(np.median(delays) - DELAY_WINDOW_START, period) + DELAY_WINDOW_START)


def _trims(waves, vdd, code):
    """Delays at every trim of one code; NaN for a trim whose clock loses edges or wanders, with the reason.

    Such a clock samples nothing reliably, so the model reads it as a coin toss rather than voiding the corner.
    """
    what = f"clock-trim delays at bw_code {code}"
    delays, lost = [], {}
    for trim in range(TRIMS):
        try:
            delays.append(edge_delays(waves["time"], _column(waves, f"v(clk{trim})", what), vdd))
        except ValueError as failure:
            delays.append(float("nan"))
            lost[trim] = str(failure)
    if len(lost) == TRIMS:
        raise RuntimeError(f"{what}: no trim gives a steady clock ({lost[0]})")
    return delays, lost


def trim_delays(header, netlist, vdd, folder):
    """delay[code][trim] in seconds, from the start of the bench clock edge at its source to the trimmed clock
    at the slicer crossing vdd/2, NaN where the clock loses edges, and the reasons by (code, trim); one run."""
    tables, _ = _run(Path(folder) / "trim", trim_deck(header, netlist, vdd), "clock-trim delays",
                     [f"trim_code{code}" for code in CODES])
    found = [_trims(tables[f"trim_code{code}"], vdd, code) for code in CODES]
    lost = {(code, trim): reason for code, (_, reasons) in zip(CODES, found) for trim, reason in reasons.items()}
    return np.array([delays for delays, _ in found]), lost


# slicer

def slicer_levels():
    """Input (threshold - sig) at each clock edge: a held level of each sign, then a ramp up and down.

    Each held level follows a full-scale input of its own sign, so that a slicer with some memory of its
    last decision still shows its decision time. The memory shows in the ramps instead.
    """
    steps = int(round(RAMP_SPAN / RAMP_STEP))
    ramp = [RAMP_STEP * k for k in range(-steps, steps + 1)]
    held = [RAMP_SPAN] + [DECISION_LEVEL] * DECISION_CYCLES + [-RAMP_SPAN] + [-DECISION_LEVEL] * DECISION_CYCLES
    return held + ramp + ramp[::-1]


def slicer_deck(header, netlist, vdd, common_modes):
    """One run for every common mode: threshold and signal sources about it, the same inputs each time."""
    common_modes = [float(level) for level in common_modes]
    if not common_modes:
        raise ValueError("the slicer deck needs at least one common mode")
    inputs = slicer_levels()
    points = [(0.0, -inputs[0])]
    for k in range(1, len(inputs)):
        change = CLOCK_START + (k - 0.5) * CLOCK_PERIOD
        points += [(change, -inputs[k - 1]), (change + 20e-12, -inputs[k])]
    stop = CLOCK_START + len(inputs) * CLOCK_PERIOD
    signal = " ".join(f"{time * 1e12:.1f}p {volts:.6f}" for time, volts in points)
    vectors = ["v(clk)", "v(outp)", "v(outn)", "v(q)"]
    lines = [f"* KAIPRA slicer at common modes {', '.join(f'{level:.4f}' for level in common_modes)} V",
             *_includes(header, netlist),
             "",
             f"Vslicer vdd_slicer 0 {vdd}",
             clock("clock", "clk", CLOCK_PERIOD, CLOCK_START, vdd),
             "",
             "* threshold from the offset loop's low-pass of sig, signal from the second post-amplifier, both about",
             "* the common mode",
             f".param slicer_common={common_modes[0]:.6f}",
             "Vthreshold threshold_source 0 {slicer_common}",
             f"Rthreshold threshold_source threshold {THRESHOLD_RESISTANCE:g}",
             f"Cthreshold threshold 0 {THRESHOLD_CAPACITANCE:g}",
             f"Vsignal signal_source signal_common PWL({signal})",
             "Vcommon signal_common 0 {slicer_common}",
             f"Rsignal signal_source sig {SIGNAL_RESISTANCE:g}",
             "",
             "Xslicer threshold sig clk outp outn vdd_slicer 0 kp_slicer",
             "Xlatch outn outp q q_n vdd_slicer 0 kp_sr_latch",
             f"Cdemux q 0 {DEMUX_LOAD * 1e15:g}f",
             "",
             ".options klu"]
    steps = [[f"alterparam slicer_common = {level:.6f}",
              *_transient(SLICER_MAX_STEP, stop, SLICER_MAX_STEP, vectors, f"slicer_{index}")]
             for index, level in enumerate(common_modes)]
    return "\n".join(lines + _control(vectors, steps)) + "\n"


def _falls(time, volts, level, start, stop):
    below = volts < level
    inside = np.nonzero((time[1:] > start) & (time[1:] <= stop) & ~below[:-1] & below[1:])[0]
    if not len(inside):
        return None
    k = inside[0]
    return float(time[k] + (volts[k] - level) * (time[k + 1] - time[k]) / (volts[k] - volts[k + 1]))


def decisions(waves, vdd, count):
    """Each clock edge's decision (1, 0 or None) and the time from the clock at the slicer to the falling output."""
    time = waves["time"]
    edges = rising_edges(time, waves["v(clk)"], vdd / 2)
    if len(edges) < count:
        raise ValueError(f"the slicer clock has {len(edges)} rising edges, {count} expected")
    edges = edges[:count]
    held = logic_levels(time, waves["v(q)"], [edge + 0.9 * CLOCK_PERIOD for edge in edges], vdd)
    found = []
    for edge, level in zip(edges, held):
        one = _falls(time, waves["v(outn)"], vdd / 2, edge, edge + CLOCK_PERIOD / 2)
        zero = _falls(time, waves["v(outp)"], vdd / 2, edge, edge + CLOCK_PERIOD / 2)
        if one is not None and zero is None and level == 1:
            found.append((1, one - edge))
        elif zero is not None and one is None and level == 0:
            found.append((0, zero - edge))
        else:
            found.append((None, None))
    return found


def flip(inputs, decided, wanted):
    """Input midway between the last decision that is not `wanted` and the next, or None if there is none."""
    wrong = [k for k, value in enumerate(decided) if value != wanted]
    if not wrong or wrong[-1] == len(decided) - 1:
        return None
    k = wrong[-1]
    return (inputs[k] + inputs[k + 1]) / 2


def slicer_result(common_mode, inputs, found):
    held = DECISION_CYCLES + 1
    blocks = {1: found[1:held], 0: found[held + 1:2 * held]}
    if all(value == 0 for value, _ in blocks[1]) and all(value == 1 for value, _ in blocks[0]):
        raise RuntimeError(f"slicer at {common_mode:.3f} V: it decides every held level the wrong way round, "
                           "so its outputs are swapped")

    steps = (len(inputs) - 2 * held) // 2
    up = slice(2 * held, 2 * held + steps)
    down = slice(2 * held + steps, len(inputs))
    values = [value for value, _ in found]
    rise = flip(inputs[up], values[up], 1)
    fall = flip(inputs[down], values[down], 0)

    figures = SlicerFigures(common_mode, rise is not None and fall is not None)
    problems = []
    if figures.decided:
        figures.offset_v = (rise + fall) / 2
        figures.sensitivity_v = (rise - fall) / 2
    else:
        problems.append(f"no correct decision both ways within ±{RAMP_SPAN * 1e3:g} mV")
    for wanted, name, sign in ((1, "decision_time_one_s", "+"), (0, "decision_time_zero_s", "-")):
        block = blocks[wanted]
        if all(value == wanted for value, _ in block):
            setattr(figures, name, float(np.median([delay for _, delay in block])))
        elif figures.decided:
            problems.append(f"{sign}{DECISION_LEVEL * 1e3:g} mV is decided wrongly")
    figures.note = ", ".join(problems)
    return figures


def slicer_figures(header, netlist, vdd, folder, common_modes):
    """Offset, sensitivity and 10 mV decision times of the nominal slicer at each common mode, in that order,
    from one ngspice run.

    Inputs are threshold - sig at the sources, so the slicer decides a one above its offset. A slicer that does
    not decide both ways within the ramp gives decided=False and NaN figures, not an exception. A decision
    time is NaN where 10 mV of that sign is decided wrongly, which an offset beyond 10 mV does.
    """
    common_modes = [float(level) for level in common_modes]
    inputs = slicer_levels()
    tables, _ = _run(Path(folder) / "slicer", slicer_deck(header, netlist, vdd, common_modes), "slicer",
                     [f"slicer_{index}" for index in range(len(common_modes))])
    found = []
    for index, common_mode in enumerate(common_modes):
        what = f"slicer at {common_mode:.4f} V"
        waves = tables[f"slicer_{index}"]
        for name in ("v(clk)", "v(outp)", "v(outn)", "v(q)"):
            _column(waves, name, what)
        try:
            decided = decisions(waves, vdd, len(inputs))
        except ValueError as failure:
            raise RuntimeError(f"{what}: {failure}") from None
        found.append(slicer_result(common_mode, inputs, decided))
    return found


# whole corner

def characterise(header, netlist, vdd, folder):
    """Every block simulation of one corner, one ngspice run at a time: the pulse responses, then the slicer at
    each code's common mode, the clock-trim delays and the noise, each kind of deck one run over the codes.

    `seconds` holds the wall time of each kind of run and of the whole, `cpu_seconds` the CPU time of ngspice.
    """
    folder = Path(folder)
    seconds, cpu_seconds = {}, {}

    def spent():
        return clock_time.monotonic(), _children_cpu()

    def timed(part, work, *arguments):
        wall, cpu = spent()
        result = work(*arguments)
        seconds[part] = clock_time.monotonic() - wall
        cpu_seconds[part] = _children_cpu() - cpu
        return result

    started, started_cpu = spent()
    common = (header, netlist, vdd, folder)
    pulses = timed("pulse", pulse_responses, *common)
    slicer = timed("slicer", slicer_figures, *common, [pulses[code].common_mode for code in CODES])
    delays, lost = timed("trim", trim_delays, *common)
    noise = timed("noise", output_noise, *common)
    found = Characterisation(pulses=pulses, noise=noise, delays=delays, lost_clocks=lost,
                             slicer=dict(zip(CODES, slicer)))
    seconds["wall"] = clock_time.monotonic() - started
    cpu_seconds["total"] = _children_cpu() - started_cpu
    found.seconds, found.cpu_seconds = seconds, cpu_seconds
    return found


def _children_cpu():
    """User and system time of the finished child processes, ngspice here."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
