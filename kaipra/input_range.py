"""Input-range bench: slicer-input eye, pulse-width distortion and the offset loop's residual at both input points.

Run as the input_range bench's post script. It reads the waveforms that benches/input_range.sp wrote in
$SIGNOFF_DIR and prints each point's figures and the worse of the two.
"""

import os
import sys
from pathlib import Path

import numpy as np

from .bits import checked_waveform
from .eye import eye_height
from .prbs import PERIOD, prbs7

UI = 500e-12
PRBS_START = 2e-9
PRBS_PERIOD = PERIOD * UI
COLUMNS = ("time", "v(sig)", "v(threshold)", "sink_current", "photocurrent")

# peak-to-peak photocurrent of each point, which the deck sets with its average
POINTS = {"low_er": 80e-6, "overload": 201e-6}

# From the start of a bit at the laser drive to its centre at the slicer input, the optical path and the front end
# take about 1 ns at every corner. The eye is searched over this range in steps of PHASE_STEP.
LATENCY_RANGE = (0.0, 3 * UI)
PHASE_STEP = 5e-12


def read_waves(path):
    """The columns that the deck wrote with wrdata, by name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or tuple(lines[0].split()) != COLUMNS:
        raise ValueError(f"{path} does not start with the columns {' '.join(COLUMNS)}")
    try:
        table = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path} holds a line that is not numbers: {error}") from None
    if table.shape[1] != len(COLUMNS) or table.shape[0] < 100:
        raise ValueError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    waves = {name: table[:, column] for column, name in enumerate(COLUMNS)}
    for name in COLUMNS[1:]:
        checked_waveform(waves["time"], waves[name])
    return waves


def last_period(times):
    """Start and end of the last whole PRBS7 period in the run."""
    periods = int(np.floor((times[-1] - PRBS_START) / PRBS_PERIOD + 1e-6))
    if periods < 1:
        raise ValueError(f"the run ends at {times[-1]:g} s, before one PRBS7 period from {PRBS_START:g} s")
    return PRBS_START + (periods - 1) * PRBS_PERIOD, PRBS_START + periods * PRBS_PERIOD


def window_average(times, values, start, end):
    inside = (times > start) & (times < end)
    grid = np.concatenate(([start], times[inside], [end]))
    samples = np.interp(grid, times, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)) / (end - start))


def residual_pct(waves, peak_to_peak):
    """Average photocurrent that the sink leaves over the last period, as a share of the peak-to-peak current."""
    times = waves["time"]
    start, end = last_period(times)
    light = window_average(times, waves["photocurrent"], start, end)
    sink = window_average(times, waves["sink_current"], start, end)
    if light <= 0:
        raise ValueError(f"the average photocurrent is {light:g} A")
    return 100 * abs(light - sink) / peak_to_peak


def slicer_input(waves):
    """Threshold less sig, so that light (a one) is high."""
    return waves["v(threshold)"] - waves["v(sig)"]


def eye_mv(waves):
    """Inner eye height at the slicer input over the 127 bits that reach it in the last period."""
    times = waves["time"]
    start, _ = last_period(times)
    first = int(round((start - LATENCY_RANGE[1] - PRBS_START) / UI))
    numbers = np.arange(first, first + PERIOD)
    bits = np.array(prbs7(PERIOD))[numbers % PERIOD]
    phases = np.arange(LATENCY_RANGE[0], LATENCY_RANGE[1], PHASE_STEP)
    return 1e3 * eye_height(times, slicer_input(waves), PRBS_START + numbers * UI, bits, phases).height


def zero_crossings(times, volts):
    times, volts = checked_waveform(times, volts)
    above = volts > 0
    found = np.nonzero(above[:-1] != above[1:])[0]
    return times[found] - volts[found] * (times[found + 1] - times[found]) / (volts[found + 1] - volts[found])


def pulse_width_distortion(times, volts, start, end):
    """Pulse-width distortion of the slicer input over a window, in UI.

    Each run of k equal bits lies between two zero crossings of volts and is k UI long when undistorted. The
    distortion is half the difference between the mean excess length (length less k UI) of the runs of ones
    (volts high) and of the runs of zeros, as a magnitude. A threshold offset or a duty-cycle error that widens
    every one by d and narrows every zero by d gives d.
    """
    crossings = zero_crossings(times, volts)
    crossings = crossings[(crossings >= start) & (crossings <= end)]
    excess = {True: [], False: []}
    for before, after in zip(crossings, crossings[1:]):
        middle = np.interp((before + after) / 2, times, volts)
        length = after - before
        excess[bool(middle > 0)].append(length - max(1, round(length / UI)) * UI)
    if not excess[True] or not excess[False]:
        raise ValueError("the slicer input does not cross its threshold both ways in the window")
    return abs(np.mean(excess[True]) - np.mean(excess[False])) / 2 / UI


def point_figures(waves, peak_to_peak):
    start, end = last_period(waves["time"])
    return {
        "eye_mv": eye_mv(waves),
        "pwd_ui": pulse_width_distortion(waves["time"], slicer_input(waves), start, end),
        "residual_pct": residual_pct(waves, peak_to_peak),
    }


def figures(folder):
    points = {name: point_figures(read_waves(Path(folder) / f"input_range_{name}.txt"), peak_to_peak)
              for name, peak_to_peak in POINTS.items()}
    result = {"eye_low_er_mv": points["low_er"]["eye_mv"], "eye_overload_mv": points["overload"]["eye_mv"]}
    for name, point in points.items():
        result[f"pwd_{name}_ui"] = point["pwd_ui"]
        result[f"residual_{name}_pct"] = point["residual_pct"]
    result["pwd_ui"] = max(point["pwd_ui"] for point in points.values())
    result["residual_pct"] = max(point["residual_pct"] for point in points.values())
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("input_range: SIGNOFF_DIR is not set; run it through 'signoff sim signoff/kaipra.toml input_range'")
    try:
        result = figures(folder)
    except ValueError as error:
        sys.exit(f"input_range: {error}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
