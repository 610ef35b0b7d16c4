"""Start-up of the front end from a discharged offset-loop filter: when PRBS7 at the slicer input turns error-free."""

import argparse
import csv
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kaipra.bits import checked_waveform
from kaipra.lane import SAMPLE_DELAY, UI, core_source
from kaipra.prbs import PERIOD, prbs7

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "discharged_start.sp"
WAVES = "start.txt"
TABLE = ROOT / "doc" / "sweeps" / "discharged_start.csv"
OUT = ROOT / "build" / "sweeps" / "discharged_start"
CORNER = "slow_cold"
COLUMNS = ("time", "v(threshold)", "v(sig)", "sink_current")
EDGE = 40e-12
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}

# Clock trim delay at bw_code 7 and trim 8 at slow_cold, from the start of the bench clock edge to the trimmed
# clock at a slicer, measured as the model bench does on the cell with its lvt tracking chain. It must be measured
# again when kp_clock_trim or SAMPLE_DELAY changes, because only their sum places the sampling instant.
TRIM_DELAY = 476.9e-12

# slicer_offset row's bound, taken as the margin that every decision needs at the slicer input
MARGIN = 25e-3

# Two whole PRBS7 periods must pass after the error-free time, which must come 1 us before the end of the run.
MINIMUM_BITS = 2 * PERIOD
END_GUARD = 1e-6

SINK_TARGET = 67e-6
SINK_TOLERANCE = 0.02
RUN_NS = 7800


# Rows of the scratch configuration, each carrying one figure of the post-processor into values.csv
ROWS = {
    "start_error_free_after": ("error_free_after_ns", f"max = {RUN_NS - END_GUARD * 1e9:.0f}", "ns",
                               "sampling instant of the first bit after the last one inside the margin"),
    "start_bits_error_free": ("bits_error_free", f"min = {MINIMUM_BITS}", "", "bits compared after that time"),
    "start_margin_min": ("margin_min_mv", f"min = {MARGIN * 1e3:.0f}", "mV",
                         "smallest margin after that time, both banks"),
    "start_margin_min_even": ("margin_min_even_mv", "min = 0\nstretch = true", "mV", "even bank"),
    "start_margin_min_odd": ("margin_min_odd_mv", "min = 0\nstretch = true", "mV", "odd bank"),
    "start_margin_mean": ("margin_mean_mv", "min = 0\nstretch = true", "mV", "mean margin after that time"),
    "start_bits_failed_before": ("bits_failed_before", "min = 0\nstretch = true", "",
                                 "bits inside the margin before that time"),
    "start_threshold_at_prbs": ("threshold_at_prbs_mv", "min = 0\nstretch = true", "mV",
                                "filter node when PRBS7 starts"),
    "start_threshold_end": ("threshold_end_mv", "min = 0\nstretch = true", "mV", "filter node at the end"),
    "start_sink_start": ("sink_start_ua", "min = 0\nstretch = true", "uA", "loop sink current at 0 s"),
    "start_sink_end": ("sink_end_ua", "min = 0\nstretch = true", "uA", "loop sink current at the end"),
    "start_sink_within": ("sink_within_2pct_ns", "min = 0\nstretch = true", "ns",
                          "first time the sink is within 2% of 67 uA"),
    "start_sink_settled": ("sink_settled_2pct_ns", "min = 0\nstretch = true", "ns",
                           "time after which the sink stays within 2% of 67 uA, printed only when it does"),
    "start_prbs_start": ("prbs_start_ns", "min = 0\nstretch = true", "ns", "start of PRBS7 at the laser drive"),
    "start_run": ("run_ns", "min = 0\nstretch = true", "ns", "length of the run"),
}


def config_text(base):
    """The project's configuration with one more bench, the discharged start, and its rows, as a scratch copy."""
    text = Path(base).read_text().rstrip() + "\n\n"
    text += ("# Start from a discharged filter: a long transient with its own post-processor.\n"
             "[[bench]]\n"
             'name = "discharged_start"\n'
             'deck = "benches/discharged_start.sp"\n'
             'post = "python3 -m sweeps.discharged_start post"\n'
             "minutes = 60\n")
    for row, (figure, bound, unit, about) in ROWS.items():
        text += (f'\n[[spec]]\nname = "{row}"\nfigure = "discharged_start.{figure}"\n{bound}\n'
                 f'unit = "{unit}"\nabout = "{about}"\ncorners = ["{CORNER}"]\n')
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
    """bw_code that the deck ties its inputs to, and the start of PRBS7 at the laser drive in seconds."""
    code = 0
    for bit in range(3):
        found = re.search(rf"(?im)^Vbw_code{bit}\s+bw_code{bit}\s+0\s+(\S+)", deck_text)
        if not found:
            raise RuntimeError(f"the deck ties no bw_code{bit}")
        code |= (found.group(1) != "0") << bit
    found = re.search(r"(?im)^\.param\b.*\bprbs_start\s*=\s*(\S+)", deck_text)
    if not found:
        raise RuntimeError("the deck sets no prbs_start")
    return {"bw_code": code, "prbs_start": spice_number(found.group(1))}


def read_waves(path):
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
    for name in COLUMNS:
        if name not in waves:
            raise RuntimeError(f"{path} has no {name}")
    if not np.all(np.isfinite(table)):
        raise RuntimeError(f"{path} holds a value that is not finite")
    checked_waveform(waves["time"], waves["v(threshold)"])
    return waves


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


def decisions(waves, prbs_start, trim_delay=TRIM_DELAY):
    """Every PRBS7 bit judged at the slicer input, in time order.

    Bit n leaves the laser drive at prbs_start + n UI and is sampled at that time plus the bench clock phase and
    the trim delay. The even bank samples the even bits. A one is light, which pulls sig below the threshold,
    so the margin is threshold - sig for a one and sig - threshold for a zero.
    """
    if abs(prbs_start / (2 * UI) - round(prbs_start / (2 * UI))) > 1e-6:
        raise RuntimeError(f"PRBS7 starts at {prbs_start:g} s, off the 1 ns clock grid, so the banks are not known")
    time = waves["time"]
    delay = SAMPLE_DELAY + trim_delay
    count = int(np.floor((time[-1] - prbs_start - delay) / UI)) + 1
    if count <= 0:
        return []
    bits = np.arange(count)
    instants = prbs_start + bits * UI + delay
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


@dataclass
class Sink:
    start: float
    within: object
    settled: object


def period_mean(time, values, period=PERIOD * UI, step=1e-9):
    """values on a grid of step, each averaged over the period before it (less at the start of the run)."""
    grid = np.arange(time[0], time[-1] + step / 2, step)
    on_grid = np.interp(grid, time, values)
    sums = np.concatenate([[0.0], np.cumsum(on_grid)])
    length = max(int(round(period / step)), 1)
    ends = np.arange(1, len(grid) + 1)
    starts = np.maximum(ends - length, 0)
    return grid, (sums[ends] - sums[starts]) / (ends - starts)


def sink_figures(time, current, target=SINK_TARGET, tolerance=SINK_TOLERANCE):
    """Loop sink current at the start, the first time it is within tolerance of the target (None when never),
    and the time after which it stays there (None when it is outside at the end).

    The data moves the sink's drain, so the band is judged on the current averaged over one PRBS7 period.
    """
    grid, mean = period_mean(time, current)
    inside = np.abs(mean - target) <= tolerance * target
    within = float(grid[np.argmax(inside)]) if inside.any() else None
    settled = None
    if inside[-1]:
        outside = np.nonzero(~inside)[0]
        settled = float(grid[outside[-1] + 1]) if outside.size else float(grid[0])
    return Sink(float(current[0]), within, settled)


def figures(folder, deck_text):
    """The run's figures as text, and the reason when PRBS7 never passes (empty when it does).

    The filter's and the sink's come first, so they stand when PRBS7 never passes. The deck itself prints
    sink_end_ua, the sink averaged over the last 100 ns.
    """
    waves = read_waves(Path(folder) / WAVES)
    prbs_start = deck_settings(deck_text)["prbs_start"]
    time, threshold = waves["time"], waves["v(threshold)"]
    sink = sink_figures(time, waves["sink_current"])
    found = {"run_ns": f"{time[-1] * 1e9:.1f}",
             "prbs_start_ns": f"{prbs_start * 1e9:.1f}",
             "trim_delay_ps": f"{TRIM_DELAY * 1e12:.1f}",
             "threshold_at_prbs_mv": f"{np.interp(prbs_start, time, threshold) * 1e3:.1f}",
             "threshold_end_mv": f"{threshold[-1] * 1e3:.1f}",
             "sink_start_ua": f"{sink.start * 1e6:.1f}"}
    if sink.within is not None:
        found["sink_within_2pct_ns"] = f"{sink.within * 1e9:.1f}"
    if sink.settled is not None:
        found["sink_settled_2pct_ns"] = f"{sink.settled * 1e9:.1f}"
    bits = decisions(waves, prbs_start)
    found["bits_compared"] = str(len(bits))
    try:
        result = settling(bits, time[-1])
    except RuntimeError as error:
        return found, str(error)
    found.update(error_free_after_ns=f"{result.error_free_after * 1e9:.2f}",
                 bits_error_free=str(result.bits_after),
                 bits_failed_before=str(result.failed_before),
                 margin_min_mv=f"{result.margin_min * 1e3:.1f}",
                 margin_min_even_mv=f"{result.margin_min_even * 1e3:.1f}",
                 margin_min_odd_mv=f"{result.margin_min_odd * 1e3:.1f}",
                 margin_mean_mv=f"{result.margin_mean * 1e3:.1f}")
    return found, ""


def post(folder, deck_text):
    found, failure = figures(folder, deck_text)
    for name, value in found.items():
        print(f"{name} = {value}")
    if failure:
        raise RuntimeError(failure)


FIELDS = ["point", "process", "vdd", "temp", "bw_code", "trim_even", "trim_odd", "trim_delay_ps", "prbs_start_ns",
          "error_free_after_ns", "bits_error_free", "bits_failed_before", "margin_min_mv", "margin_min_even_mv",
          "margin_min_odd_mv", "margin_mean_mv", "threshold_at_prbs_mv", "threshold_end_mv", "sink_start_ua",
          "sink_end_ua", "sink_within_2pct_ns", "sink_settled_2pct_ns", "run_ns", "source", "failure"]

NOTES = ["Slicers and latches are not simulated. Each bit is judged at the slicer input, threshold - sig at the "
         "bench clock phase plus trim_delay_ps,",
         "and passes with a margin of at least 25 mV (the slicer_offset bound) in the direction of the bit sent.",
         "The sink is averaged over one PRBS7 period. sink_settled_2pct_ns is blank when it is outside 2% of 67 uA "
         "at the end of the run."]


def table_row(values_csv, corner, deck_text, source, failure="", recomputed=None):
    """One row from signoff's values.csv, with the figures recomputed from the run's waves put over them, or a
    failed-run row."""
    settings = deck_settings(deck_text)
    row = {"point": corner, "process": "ss", "vdd": 1.71, "temp": -40, "bw_code": settings["bw_code"],
           "trim_even": 8, "trim_odd": 8, "trim_delay_ps": f"{TRIM_DELAY * 1e12:.1f}", "failure": ""}
    path = Path(values_csv)
    figures = {}
    if path.is_file():
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise RuntimeError(f"{path} has no row, where and value columns")
            for entry in reader:
                if entry["row"] in ROWS and entry["where"] == corner:
                    figures[ROWS[entry["row"]][0]] = entry["value"]
    for name in ("bits_error_free", "bits_failed_before"):
        if name in figures:
            try:
                figures[name] = str(int(float(figures[name])))
            except ValueError as error:
                raise RuntimeError(f"{path} holds {figures[name]!r} for {name}") from error
    figures.update({name: value for name, value in (recomputed or {}).items() if name in FIELDS})
    row.update(figures, source=source)
    if "error_free_after_ns" not in figures or "bits_error_free" not in figures:
        row["failure"] = "; ".join(filter(None, ["the run printed no error-free time", failure]))
    return row


def write_table(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by: {command}\n")
        stream.writelines(f"# {line}\n" for line in NOTES)
        writer = csv.DictWriter(stream, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def run(args):
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    failure = ""
    if args.mode == "run":
        config = out.parent / "discharged_start.toml"
        config.write_text(config_text(ROOT / "signoff" / "kaipra.toml"))
        command = ["signoff", "sim", str(config), "discharged_start", "--corner", CORNER, "--out", str(out)]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (out.parent / "discharged_start.log").write_text(done.stdout + done.stderr)
        print(done.stdout[-4000:])
        # signoff sim also exits 1 when a row is missed, which is a result and not a failed run
        failure = "" if done.returncode == 0 else f"signoff sim exited {done.returncode}"
    try:
        source = f"gain core from its {core_source(out / 'spec' / 'discharged_start' / CORNER / 'cells.spice')}, " \
                 "other blocks schematic"
    except (OSError, RuntimeError):
        source = "no netlist"
    # The waves are judged again with this script, because its sampling instant follows kaipra.lane and the
    # clock trim, which can change after signoff has run the post-processor.
    recomputed = {}
    folder = out / "spec" / "discharged_start" / CORNER
    if (folder / WAVES).is_file():
        try:
            recomputed, reason = figures(folder, (folder / "run.sp").read_text())
        except (OSError, RuntimeError, ValueError) as error:
            reason = str(error)
        failure = "; ".join(filter(None, [failure, reason]))
    row = table_row(out / "spec" / "values.csv", CORNER, DECK.read_text(), source, failure, recomputed)
    command = f"python3 -m sweeps.discharged_start {args.mode}"
    for flag, value, default in (("--out", args.out, str(OUT)), ("--table", args.table, str(TABLE))):
        if value != default:
            command += f" {flag} {value}"
    write_table(args.table, [row], command)
    print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS))
    return 1 if row["failure"] else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("post", "pwl", "run", "table"),
                        help="post: figures from a finished run in $SIGNOFF_DIR; pwl: the deck's laser drive; "
                             "run: the signoff run at slow_cold and its table; table: the table of a finished run")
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
