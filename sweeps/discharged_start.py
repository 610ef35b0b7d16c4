"""Start-up of the front end from a filter at 0 V or at vdd, at every locked corner: when PRBS7 at the slicer input
turns error-free and when the offset loop's sink settles."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaipra.bits import checked_waveform
from kaipra.characterise import CLOCK_PERIOD, CLOCK_START, edge_delays
from kaipra.decks import SAMPLE_DELAY, UI, core_source
from kaipra.prbs import PERIOD, prbs7

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kaipra.limits.toml"
TABLE = ROOT / "doc" / "sweeps" / "discharged_start.csv"
OUT = ROOT / "build" / "sweeps" / "discharged_start"
BENCH = "discharged_start"
WAVES = "start.txt"
TRIM_WAVES = "trim.txt"
COLUMNS = ("time", "v(threshold)", "v(sig)", "sink_current")
EDGE = 40e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
JOBS = 3

# filter_start of the deck, in units of vdd
STARTS = {"0V": 0.0, "vdd": 1.0}

# slicer_offset row's bound, taken as the margin that every decision needs at the slicer input
MARGIN = 25e-3

# Two whole PRBS7 periods must pass after the error-free time, and both it and the sink's settling must come
# END_GUARD before the end of the run.
MINIMUM_BITS = 2 * PERIOD
END_GUARD = 1e-6

SINK_TARGET = 67e-6
SINK_TOLERANCE = 0.02
FILTER_TOLERANCE = 5e-3

# PRBS7 start and run length of each run, in ns, from 25 us runs on average light alone. There the sink comes
# within 40% of its end value between 40 ns after and 300 ns before the error-free time. PRBS7 starts 800 ns
# before that point (1500 ns from vdd), and the run ends 1600 ns after the sink settles within 2%, which leaves
# the end guard and time for the shift that the data makes in the sink.
PLAN = {
    ("tt", "0V"): (3100, 6200),
    ("tt", "vdd"): (5600, 9500),
    ("slow", "0V"): (5100, 8800),
    ("slow", "vdd"): (8200, 12700),
    ("slow_cold", "0V"): (5500, 9000),
    ("slow_cold", "vdd"): (9400, 13700),
    ("fast", "0V"): (1800, 4600),
    ("fast", "vdd"): (3700, 7300),
}

# A run that ends too soon is run again this much longer, up to LONGEST_NS.
LONGER_NS = 2000
LONGEST_NS = 30000

# Rows of the scratch configuration, each carrying one figure of the post-processor into values.csv
ROWS = {
    "start_error_free_after": ("error_free_after_ns", "min = 0\nstretch = true", "ns",
                               "sampling instant of the first bit after the last one inside the margin"),
    "start_bits_error_free": ("bits_error_free", f"min = {MINIMUM_BITS}", "", "bits compared after that time"),
    "start_margin_min": ("margin_min_mv", f"min = {MARGIN * 1e3:.0f}", "mV",
                         "smallest margin after that time, both banks"),
    "start_end_guard": ("end_guard_ns", f"min = {END_GUARD * 1e9:.0f}", "ns",
                        "end of the run after the later of the error-free time and the sink's settling"),
    "start_trim_delay": ("trim_delay_ps", "min = 0\nstretch = true", "ps", "clock-trim delay at code 7 and trim 8"),
    "start_sink_settled": ("sink_settled_2pct_ns", "min = 0\nstretch = true", "ns",
                           "time after which the sink stays within 2% of its end value"),
    "start_sink_end": ("sink_end_ua", "min = 0\nstretch = true", "uA", "sink over the last PRBS7 period"),
    "start_cpu": ("cpu_s", "min = 0\nstretch = true", "s", "ngspice analysis time"),
}


def corners(limits=LIMITS):
    """The locked corners by name, as the limits file gives them."""
    try:
        found = tomllib.loads(Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise RuntimeError(f"no corners in {limits}: {error}") from error
    return {corner["name"]: corner for corner in found}


def config_text(base):
    """The project's configuration with one more bench, the start-up run, and its rows, as a scratch copy."""
    names = ", ".join(f'"{name}"' for name in corners())
    text = Path(base).read_text().rstrip() + "\n\n"
    text += ("# Start-up from a filter at 0 V or at vdd, judged by its own post-processor\n"
             "[[bench]]\n"
             f'name = "{BENCH}"\n'
             'deck = "benches/discharged_start.sp"\n'
             'post = "python3 -m sweeps.discharged_start post"\n'
             "minutes = 240\n")
    for row, (figure, bound, unit, about) in ROWS.items():
        text += (f'\n[[spec]]\nname = "{row}"\nfigure = "{BENCH}.{figure}"\n{bound}\n'
                 f'unit = "{unit}"\nabout = "{about}"\ncorners = [{names}]\n')
    return text


def laser_pwl():
    """One PRBS7 period of laser drive (0 dark, 1 light) with real edges, for a PWL that repeats from its delay.

    The first point holds the period's last bit, so the waveform joins itself where it repeats.
    """
    bits = prbs7(PERIOD)
    points = [(0.0, bits[-1])]
    for n, bit in enumerate(bits):
        previous = bits[n - 1]
        if bit != previous:
            if n:
                points.append((n * UI, previous))
            points.append((n * UI + EDGE, bit))
    points.append((PERIOD * UI, bits[-1]))
    return " ".join(f"{time * 1e12:.0f}p {level}" for time, level in points)


def spice_number(text):
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not found:
        raise RuntimeError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES[found.group(2)]


def deck_settings(deck_text):
    """Code, trim and parameters that a run's deck sets; a later .param overrides an earlier one, as in ngspice."""
    settings = {}
    for prefix, key, count in (("Vbw_code", "bw_code", 3), ("Vtrim", "trim", 4)):
        value = 0
        for bit in range(count):
            node = f"{key}{bit}"
            found = re.search(rf"(?im)^{prefix}{bit}\s+{node}\s+0\s+(\S+)", deck_text)
            if not found:
                raise RuntimeError(f"the deck ties no {node}")
            value |= (found.group(1) != "0") << bit
        settings[key] = value
    params = {}
    for line in re.findall(r"(?im)^\.param\s+(.*)$", deck_text):
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line):
            params[name.lower()] = value
    for name in ("vdd", "filter_start", "prbs_start_ns", "run_ns"):
        if name not in params:
            raise RuntimeError(f"the deck sets no {name}")
        settings[name] = spice_number(params[name])
    settings["prbs_start"] = settings["prbs_start_ns"] * 1e-9
    return settings


def read_columns(path, wanted):
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 4:
        raise RuntimeError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0].split()]
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RuntimeError(f"{path} is garbled: {error}") from error
    if table.shape[1] != len(names):
        raise RuntimeError(f"{path} has {table.shape[1]} columns against {len(names)} names")
    waves = {name: table[:, column] for column, name in enumerate(names)}
    for name in wanted:
        if name not in waves:
            raise RuntimeError(f"{path} has no {name}")
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path} holds a value that is not finite")
    try:
        checked_waveform(waves["time"], waves[wanted[1]])
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from error
    return waves


def read_waves(path):
    return read_columns(path, COLUMNS)


def trim_delay(path, vdd):
    """Clock-trim delay from the start of the bench clock edge to the trimmed clock at vdd/2, read as the model
    bench reads it."""
    waves = read_columns(path, ("time", "v(clk_trim)"))
    try:
        return edge_delays(waves["time"], waves["v(clk_trim)"], vdd, CLOCK_START, CLOCK_PERIOD)
    except ValueError as error:
        raise RuntimeError(f"{path}: {error}") from error


def sample(time, volts, instants):
    """volts at each instant, from the parabola through the three nearest time points.

    The run's steps reach 300 ps in long runs of equal bits, where a straight line would read a few
    millivolts low at the top of the wave.
    """
    instants = np.asarray(instants, dtype=float)
    if len(time) < 3:
        raise RuntimeError("fewer than three time points to sample")
    if instants.size and not (time[0] <= instants.min() and instants.max() <= time[-1]):
        raise RuntimeError("a sampling instant lies outside the waveform")
    nearest = np.clip(np.searchsorted(time, instants), 1, len(time) - 1)
    nearer_left = instants - time[nearest - 1] < time[nearest] - instants
    first = np.clip(np.where(nearer_left, nearest - 2, nearest - 1), 0, len(time) - 3)
    points = [first, first + 1, first + 2]
    result = np.zeros_like(instants)
    for own in points:
        weight = volts[own].astype(float)
        for other in points:
            if other is not own:
                weight = weight * (instants - time[other]) / (time[own] - time[other])
        result += weight
    return result


@dataclass
class Decision:
    instant: float
    bit: int
    sent: int
    margin: float


def decisions(waves, prbs_start, delay):
    """Every PRBS7 bit judged at the slicer input, in time order.

    Bit n leaves the laser drive at prbs_start + n UI and is sampled at that time plus the bench clock phase and
    the trim delay. The even bank samples the even bits. A one is light, which pulls sig below the threshold,
    so the margin is threshold - sig for a one and sig - threshold for a zero.
    """
    if abs(prbs_start / (2 * UI) - round(prbs_start / (2 * UI))) > 1e-6:
        raise RuntimeError(f"PRBS7 starts at {prbs_start:g} s, off the 1 ns clock grid, so the banks are not known")
    if not 0 < delay < CLOCK_PERIOD:
        raise RuntimeError(f"a trim delay of {delay * 1e12:.1f} ps is outside one clock period")
    time = waves["time"]
    offset = SAMPLE_DELAY + delay
    count = int(np.floor((time[-1] - prbs_start - offset) / UI)) + 1
    if count <= 0:
        return []
    bits = np.arange(count)
    instants = prbs_start + bits * UI + offset
    pattern = prbs7(PERIOD)
    sent = np.array([pattern[bit % PERIOD] for bit in bits])
    eye = sample(time, waves["v(threshold)"] - waves["v(sig)"], instants)
    margins = np.where(sent == 1, eye, -eye)
    return [Decision(float(instant), int(bit), int(one), float(margin))
            for instant, bit, one, margin in zip(instants, bits, sent, margins)]


@dataclass
class Settling:
    error_free_after: float
    bits_after: int
    failed_before: int
    margin_min: float
    margin_min_even: float
    margin_min_odd: float
    margin_mean: float


def settling(found, end, margin=MARGIN, minimum_bits=MINIMUM_BITS, guard=END_GUARD):
    """Sampling instant of the first bit from which every bit to the end has at least margin.

    Fails when the run never gets there, gets there within guard of its end or with fewer than minimum_bits
    after it, and when the very first bit already passes, because the figure would then only echo the start of
    PRBS7.
    """
    if not found:
        raise RuntimeError("no bit to judge")
    failing = [n for n, one in enumerate(found) if one.margin < margin]
    if not failing:
        raise RuntimeError("every bit passes from the start of PRBS7, so the run starts the pattern too late")
    first_good = failing[-1] + 1
    after = found[first_good:]
    if len(after) < minimum_bits:
        raise RuntimeError(f"only {len(after)} bits pass at the end, fewer than {minimum_bits}")
    if after[0].instant > end - guard:
        raise RuntimeError(f"error-free only from {after[0].instant * 1e9:.1f} ns, within "
                           f"{guard * 1e9:.0f} ns of the end at {end * 1e9:.1f} ns")
    margins = np.array([one.margin for one in after])
    odd = np.array([one.bit % 2 for one in after]) == 1
    return Settling(after[0].instant, len(after), len(failing), float(margins.min()),
                    float(margins[~odd].min()) if (~odd).any() else float("nan"),
                    float(margins[odd].min()) if odd.any() else float("nan"), float(margins.mean()))


def period_mean(time, values, period=PERIOD * UI, step=1e-9):
    """values on a grid of step, each averaged over the period before it (less at the start of the run)."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    on_grid = np.interp(grid, time, values)
    sums = np.concatenate([[0.0], np.cumsum(on_grid)])
    length = max(int(round(period / step)), 1)
    ends = np.arange(1, len(grid) + 1)
    starts = np.maximum(ends - length, 0)
    return grid, (sums[ends] - sums[starts]) / (ends - starts)


@dataclass
class Approach:
    start: float
    end: float
    within: float
    settled: float


def approach(time, values, tolerance, relative=False):
    """How a waveform averaged over one PRBS7 period reaches its end value: the start, the end (the last period's
    mean), the first time within tolerance of the end and the time after which it stays there.

    The data moves the sink's drain and the filter node, so both are judged on their period means. With
    relative, tolerance is a fraction of the end value.
    """
    grid, mean = period_mean(time, values)
    end = float(mean[-1])
    band = tolerance * abs(end) if relative else tolerance
    inside = np.abs(mean - end) <= band
    outside = np.nonzero(~inside)[0]
    settled = float(grid[outside[-1] + 1]) if outside.size else float(grid[0])
    return Approach(float(values[0]), end, float(grid[np.argmax(inside)]), settled)


def cpu_seconds(log_text):
    """ngspice's total analysis time, which it counts in CPU seconds."""
    found = re.findall(r"(?m)^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$", log_text)
    if not found:
        raise RuntimeError("the log gives no total analysis time")
    return float(found[-1])


def figures(folder, deck_text):
    """The run's figures as text, and the reasons it fails (empty when it passes).

    The trim delay, the filter's and the sink's figures come first, so they stand when PRBS7 never passes.
    """
    folder = Path(folder)
    settings = deck_settings(deck_text)
    delay = trim_delay(folder / TRIM_WAVES, settings["vdd"])
    waves = read_waves(folder / WAVES)
    time = waves["time"]
    end = float(time[-1])
    prbs_start = settings["prbs_start"]
    if abs(end - settings["run_ns"] * 1e-9) > 1e-9:
        raise RuntimeError(f"the run ends at {end * 1e9:.1f} ns, not at its {settings['run_ns']:.0f} ns")
    sink = approach(time, waves["sink_current"], SINK_TOLERANCE, relative=True)
    threshold = approach(time, waves["v(threshold)"], FILTER_TOLERANCE)
    found = {"run_ns": f"{end * 1e9:.1f}",
             "prbs_start_ns": f"{prbs_start * 1e9:.1f}",
             "trim_delay_ps": f"{delay * 1e12:.1f}",
             "threshold_start_mv": f"{threshold.start * 1e3:.1f}",
             "threshold_at_prbs_mv": f"{np.interp(prbs_start, time, waves['v(threshold)']) * 1e3:.1f}",
             "threshold_end_mv": f"{threshold.end * 1e3:.1f}",
             "threshold_settled_5mv_ns": f"{threshold.settled * 1e9:.1f}",
             "sink_start_ua": f"{sink.start * 1e6:.1f}",
             "sink_end_ua": f"{sink.end * 1e6:.2f}",
             "sink_offset_pct": f"{100 * (sink.end - SINK_TARGET) / SINK_TARGET:.2f}",
             "sink_within_2pct_ns": f"{sink.within * 1e9:.1f}",
             "sink_settled_2pct_ns": f"{sink.settled * 1e9:.1f}"}
    problems = []
    log = folder / "run.log"
    try:
        found["cpu_s"] = f"{cpu_seconds(log.read_text(errors='replace')):.0f}"
    except (OSError, RuntimeError) as error:
        problems.append(f"no CPU time from {log}: {error}")
    if sink.settled > end - END_GUARD:
        problems.append(f"the sink stays within 2% of its end value only from {sink.settled * 1e9:.0f} ns, "
                        f"within {END_GUARD * 1e9:.0f} ns of the end at {end * 1e9:.0f} ns")
    bits = decisions(waves, prbs_start, delay)
    found["bits_compared"] = str(len(bits))
    try:
        result = settling(bits, end)
    except RuntimeError as error:
        return found, problems + [str(error)]
    found.update(error_free_after_ns=f"{result.error_free_after * 1e9:.2f}",
                 bits_error_free=str(result.bits_after),
                 bits_failed_before=str(result.failed_before),
                 margin_min_mv=f"{result.margin_min * 1e3:.1f}",
                 margin_min_even_mv=f"{result.margin_min_even * 1e3:.1f}",
                 margin_min_odd_mv=f"{result.margin_min_odd * 1e3:.1f}",
                 margin_mean_mv=f"{result.margin_mean * 1e3:.1f}")
    found["end_guard_ns"] = f"{(end - max(result.error_free_after, sink.settled)) * 1e9:.1f}"
    return found, problems


def post(folder, deck_text):
    found, problems = figures(folder, deck_text)
    for name, value in found.items():
        print(f"{name} = {value}")
    if problems:
        raise RuntimeError("; ".join(problems))


# sweep

FIELDS = ["corner", "process", "vdd", "temp", "filter_start", "bw_code", "trim", "trim_delay_ps", "prbs_start_ns",
          "run_ns", "error_free_after_ns", "bits_error_free", "bits_failed_before", "margin_min_mv",
          "margin_min_even_mv", "margin_min_odd_mv", "margin_mean_mv", "threshold_start_mv", "threshold_at_prbs_mv",
          "threshold_end_mv", "threshold_settled_5mv_ns", "sink_start_ua", "sink_end_ua", "sink_offset_pct",
          "sink_within_2pct_ns", "sink_settled_2pct_ns", "end_guard_ns", "cpu_s", "source", "failure"]

NOTES = ["Front end only (gain core extracted, other blocks schematic) at bw_code 7, with the filter started at 0 V "
         "or at vdd, on average light until prbs_start_ns and PRBS7 after it.",
         "trim_delay_ps is the clock-trim delay at code 7 and trim 8, simulated in the same run. Each bit is judged "
         "at the slicer input, threshold - sig at the bench clock phase plus that delay,",
         "and passes with a margin of at least 25 mV (the slicer_offset bound) in the direction of the bit sent. "
         "error_free_after_ns is the sampling instant of the first bit after the last one that fails,",
         "and at least two PRBS7 periods must pass after it. Sink and filter node are averaged over one PRBS7 "
         "period. sink_settled_2pct_ns is the time after which the sink stays within 2% of its end value",
         "(its mean over the last period), threshold_settled_5mv_ns the same for the filter node within 5 mV, and "
         "sink_offset_pct the end value against the 67 uA photocurrent.",
         "A row fails when its error-free time or its sink settling comes less than 1000 ns before the end of the "
         "run (end_guard_ns), when the two starts of a corner end more than 2% apart in sink current,",
         "or when the run gives no figure. cpu_s is ngspice's analysis time for the run."]


def attempt_folder(out, corner, start, run_ns):
    """signoff's output folder for one run of a corner and start at one length."""
    return Path(out) / f"{corner}_{start}_{run_ns}ns"


def attempts(out, corner, start):
    """The output folders of a corner and start, shortest run first."""
    found = [path for path in Path(out).glob(f"{corner}_{start}_*ns") if path.is_dir()]
    lengths = {}
    for path in found:
        length = path.name[len(f"{corner}_{start}_"):-2]
        if length.isdigit():
            lengths[path] = int(length)
    return sorted(lengths, key=lengths.get)


def run_folder(attempt, corner):
    """The one run folder that signoff made under an output folder."""
    folder = Path(attempt) / "spec" / BENCH
    found = sorted(path for path in folder.glob(f"{corner}_filter_start_*") if path.is_dir()) \
        if folder.is_dir() else []
    if len(found) != 1:
        raise RuntimeError(f"{folder} holds {len(found)} run folders, not one")
    return found[0]


def table_row(corner, start, attempt, failure=""):
    """One row from a finished run: its deck, waves and log, judged again with this script.

    The waves are judged again here, because the sampling instant follows kaipra.lane, which can change after
    signoff has run the post-processor.
    """
    point = corners()[corner]
    row = {"corner": corner, "process": point["process"], "vdd": point["vdd"], "temp": point["temp"],
           "filter_start": start}
    problems = [failure] if failure else []
    try:
        folder = run_folder(attempt, corner)
        settings = deck_settings((folder / "run.sp").read_text())
        row.update(bw_code=settings["bw_code"], trim=settings["trim"])
        if settings["filter_start"] != STARTS[start]:
            problems.append(f"the run started its filter at {settings['filter_start']:g} vdd, not at {start}")
        if abs(settings["vdd"] - point["vdd"]) > 1e-9:
            problems.append(f"the run used vdd = {settings['vdd']:g}, not the corner's {point['vdd']:g}")
        row["source"] = f"gain core from its {core_source(folder / 'cells.spice')}, other blocks schematic"
        found, reasons = figures(folder, (folder / "run.sp").read_text())
        row.update({name: value for name, value in found.items() if name in FIELDS})
        problems += reasons
    except (OSError, RuntimeError, ValueError) as error:
        problems.append(str(error))
    row["failure"] = "; ".join(problems)
    return row


def check_pairs(rows):
    """Marks both starts of a corner when their sink end values differ by more than the settling band, because
    the loop then has not reached one working point from both sides."""
    by_corner = {}
    for row in rows:
        by_corner.setdefault(row["corner"], []).append(row)
    for pair in by_corner.values():
        ends = [float(row["sink_end_ua"]) for row in pair if row.get("sink_end_ua", "") != ""]
        if len(pair) != 2 or len(ends) != 2:
            continue
        spread = abs(ends[0] - ends[1]) / max(ends)
        if spread > SINK_TOLERANCE:
            for row in pair:
                text = f"the two starts end {100 * spread:.1f}% apart in sink current"
                row["failure"] = "; ".join(filter(None, [row["failure"], text]))
    return rows


def worst(rows, column):
    """The row with the latest figure in column among the rows without a failure, or None."""
    candidates = [row for row in rows if not row["failure"] and row.get(column, "") != ""]
    if not candidates:
        return None
    return max(candidates, key=lambda row: float(row[column]))


def write_table(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by: {command}\n")
        stream.writelines(f"# {line}\n" for line in NOTES)
        writer = csv.DictWriter(stream, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def too_short(row):
    """Whether a failed row only ran out of time, so a longer run can settle it."""
    reasons = [reason for reason in row["failure"].split("; ") if reason]
    return bool(reasons) and all("of the end" in reason or "bits pass at the end" in reason for reason in reasons)


def simulate(config, out, corner, start, prbs_start_ns, run_ns):
    """One signoff run of the bench at a corner and start; the reason when signoff could not run it."""
    command = ["signoff", "sim", str(config), BENCH, "--corner", corner, "--at", f"filter_start={STARTS[start]:g}",
               "--at", f"prbs_start_ns={prbs_start_ns}", "--at", f"run_ns={run_ns}", "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(f"{out}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    # signoff sim also exits 1 when a row is missed, which is a result and not a failed run
    return "" if done.returncode in (0, 1) else f"signoff sim exited {done.returncode}"


def run(args):
    out = Path(args.out)
    chosen = [tuple(name.split(":")) for name in args.only.split(",")] if args.only else list(PLAN)
    unknown = [run for run in chosen if run not in PLAN]
    if unknown:
        raise SystemExit(f"discharged_start: no run {', '.join(':'.join(run) for run in unknown)}")
    if not 1 <= args.jobs <= 3:
        raise SystemExit("discharged_start: jobs is 1 to 3")

    # every corner and start, then again longer for the runs that ended too soon
    rows = {run: [] for run in chosen}
    if args.mode == "run":
        out.mkdir(parents=True, exist_ok=True)
        config = out / "discharged_start.toml"
        config.write_text(config_text(ROOT / "signoff" / "kaipra.toml"))
        lengths = {run: PLAN[run] for run in chosen}
        waiting = list(chosen)
        while waiting:
            folders = {run: attempt_folder(out, *run, lengths[run][1]) for run in waiting}

            # longest pattern first, so the last runs to start are short ones
            waiting.sort(key=lambda run: lengths[run][0] - lengths[run][1])
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                failures = list(pool.map(lambda run: simulate(config, folders[run], *run, *lengths[run]), waiting))
            for run, failure in zip(waiting, failures):
                rows[run].append(table_row(*run, folders[run], failure))
            waiting = [run for run in waiting if too_short(rows[run][-1]) and lengths[run][1] < LONGEST_NS]
            lengths.update({run: (lengths[run][0], min(lengths[run][1] + LONGER_NS, LONGEST_NS)) for run in waiting})
    else:
        for run in chosen:
            rows[run] = [table_row(*run, folder) for folder in attempts(out, *run)]
            if not rows[run]:
                rows[run] = [table_row(*run, attempt_folder(out, *run, PLAN[run][1]), "the run left no folder")]
    finals = check_pairs([found[-1] for found in rows.values()])

    command = f"python3 -m sweeps.discharged_start {args.mode}"
    for flag, value, default in (("--only", args.only, ""), ("--out", args.out, str(OUT)),
                                 ("--table", args.table, str(TABLE))):
        if value != default:
            command += f" {flag} {value}"
    ordered = [row for found in rows.values() for row in found]
    write_table(args.table, ordered, command)
    for row in ordered:
        print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS))
    for column in ("error_free_after_ns", "sink_settled_2pct_ns"):
        row = worst(finals, column)
        if row:
            print(f"latest {column}: {row[column]} at {row['corner']} from {row['filter_start']}")
    return 1 if any(row["failure"] for row in finals) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("post", "pwl", "run", "table"),
                        help="post: figures from a finished run in $SIGNOFF_DIR; pwl: the deck's laser drive; "
                             "run: every corner and start through signoff, and the table; table: the table of "
                             "finished runs")
    parser.add_argument("--only", default="", help="runs as CORNER:START with commas, for example slow_cold:vdd")
    parser.add_argument("-j", "--jobs", type=int, default=JOBS)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    if args.mode == "pwl":
        print(laser_pwl())
        return 0
    if args.mode in ("run", "table"):
        return run(args)
    try:
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as missing:
        sys.exit(f"discharged_start: {missing} is not set; run it as the bench's post-processor")
    try:
        deck_text = (Path(folder) / "run.sp").read_text()
    except OSError as error:
        print(f"note: no deck in {folder}: {error}")
        return 1
    try:
        post(folder, deck_text)
    except (RuntimeError, ValueError) as error:
        print(f"note: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
