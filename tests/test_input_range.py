import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kaipra import input_range
from kaipra.input_range import COLUMNS, PRBS_PERIOD, PRBS_START, UI
from kaipra.prbs import PERIOD, prbs7

ROOT = Path(__file__).resolve().parents[1]
PERIODS = 3
LATENCY = 730e-12


def nrz(high=0.125, low=-0.125, rise=100e-12, offset=0.0, latency=LATENCY):
    """Slicer input (threshold less sig) for PRBS7 from PRBS_START, with linear edges centred on each bit boundary.

    An offset lifts the whole waveform, so every run of ones is widened by rise * offset / (high - low) at each
    end and every run of zeros narrowed as much.
    """
    end = PRBS_START + PERIODS * PRBS_PERIOD
    bits = prbs7(PERIOD) * (PERIODS + 1)
    times, volts = [0.0], [(high + low) / 2 + offset]
    level = None
    for number, bit in enumerate(bits):
        boundary = PRBS_START + latency + number * UI - UI / 2
        if boundary + rise / 2 >= end:
            break
        new = high if bit else low
        if level is None:
            times.append(boundary - UI / 2)
            volts.append((high + low) / 2 + offset)
        elif new != level:
            times.append(boundary - rise / 2)
            volts.append(level + offset)
        else:
            continue
        times.append(boundary + rise / 2)
        volts.append(new + offset)
        level = new
    times.append(end)
    volts.append(level + offset)
    dense = np.arange(0.0, times[-1] + 1e-15, 10e-12)
    return dense, np.interp(dense, times, volts)


def waves(sink=110e-6, light=120e-6, **shape):
    times, volts = nrz(**shape)
    return {"time": times, "v(sig)": 0.8 - volts, "v(threshold)": np.full_like(times, 0.8),
            "sink_current": np.full_like(times, sink), "photocurrent": np.full_like(times, light)}


def write(folder, name, columns):
    table = np.column_stack([columns[column] for column in COLUMNS])
    lines = [" ".join(COLUMNS)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    (folder / f"input_range_{name}.txt").write_text("\n".join(lines) + "\n")


def run_post(folder):
    result = subprocess.run([sys.executable, "-m", "kaipra.input_range"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"})
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    return result.returncode, {name: float(value) for name, value in printed.items()}, result.stderr


# eye

def test_eye_of_a_clean_nrz():
    assert input_range.eye_mv(waves()) == pytest.approx(250, abs=0.01)


def test_eye_follows_the_swing_not_the_offset():
    assert input_range.eye_mv(waves(high=0.30, low=-0.20)) == pytest.approx(500, abs=0.01)
    assert input_range.eye_mv(waves(offset=0.03)) == pytest.approx(250, abs=0.01)


def test_eye_of_the_inverted_waveform_is_closed():
    inverted = waves()
    inverted["v(sig)"] = 1.6 - inverted["v(sig)"]
    assert input_range.eye_mv(inverted) < 0


# pulse-width distortion

def test_pwd_of_a_symmetric_waveform_is_zero():
    times, volts = nrz()
    assert input_range.pulse_width_distortion(times, volts, PRBS_START + PRBS_PERIOD, times[-1]) < 1e-4


@pytest.mark.parametrize("offset", [0.025, -0.025, 0.0125])
def test_pwd_of_an_offset_waveform(offset):
    # ones widen by rise * offset / swing at each end: 100 ps * 0.025 / 0.25 = 10 ps an edge, 20 ps a run
    times, volts = nrz(offset=offset)
    expected = 2 * 100e-12 * abs(offset) / 0.25 / UI
    measured = input_range.pulse_width_distortion(times, volts, PRBS_START + PRBS_PERIOD, times[-1])
    assert measured == pytest.approx(expected, rel=0.01)


def test_pwd_needs_crossings_both_ways():
    times = np.linspace(0, 200e-9, 2001)
    with pytest.raises(ValueError):
        input_range.pulse_width_distortion(times, np.full_like(times, 0.1), 0, times[-1])


# residual

def test_residual_over_the_peak_to_peak_current():
    assert input_range.residual_pct(waves(sink=110e-6, light=120e-6), 80e-6) == pytest.approx(12.5)
    assert input_range.residual_pct(waves(sink=130e-6, light=120e-6), 80e-6) == pytest.approx(12.5)


def test_residual_averages_the_last_period_only():
    early_sink = waves(sink=110e-6, light=120e-6)
    late = early_sink["time"] >= PRBS_START + (PERIODS - 1) * PRBS_PERIOD
    early_sink["sink_current"][~late] = 0.0
    assert input_range.residual_pct(early_sink, 80e-6) == pytest.approx(12.5, rel=1e-3)


def test_residual_without_light_fails():
    with pytest.raises(ValueError):
        input_range.residual_pct(waves(light=0.0), 80e-6)


# the post script on its files

@pytest.mark.parametrize("worse", ["low_er", "overload"])
def test_post_takes_the_worse_point(tmp_path, worse):
    offsets = {"low_er": 0.0125, "overload": 0.0125}
    offsets[worse] = 0.025
    sinks = {"low_er": 116e-6, "overload": 164e-6}
    sinks[worse] = {"low_er": 108e-6, "overload": 148e-6}[worse]
    write(tmp_path, "low_er", waves(sink=sinks["low_er"], light=120e-6, offset=offsets["low_er"]))
    write(tmp_path, "overload", waves(sink=sinks["overload"], light=168e-6, offset=offsets["overload"],
                                      high=0.4, low=-0.4))
    code, printed, error = run_post(tmp_path)
    assert code == 0, error

    residuals = {"low_er": 100 * (120e-6 - sinks["low_er"]) / 80e-6,
                 "overload": 100 * (168e-6 - sinks["overload"]) / 201e-6}
    pwd = {"low_er": 2 * 100e-12 * offsets["low_er"] / 0.25 / UI,
           "overload": 2 * 100e-12 * offsets["overload"] / 0.8 / UI}
    assert printed["eye_low_er_mv"] == pytest.approx(250, abs=0.1)
    assert printed["eye_overload_mv"] == pytest.approx(800, abs=0.1)
    for name in ("low_er", "overload"):
        assert printed[f"residual_{name}_pct"] == pytest.approx(residuals[name], rel=1e-4)
        assert printed[f"pwd_{name}_ui"] == pytest.approx(pwd[name], rel=0.01)
    assert residuals[worse] == max(residuals.values()) != min(residuals.values())
    assert printed["residual_pct"] == pytest.approx(residuals[worse], rel=1e-4)
    assert printed["pwd_ui"] == pytest.approx(max(pwd.values()), rel=0.01)


@pytest.mark.parametrize("worse", ["low_er", "overload"])
def test_post_takes_the_worse_distortion(tmp_path, worse):
    offsets = {"low_er": 0.01, "overload": 0.01}
    offsets[worse] = 0.03
    for name in ("low_er", "overload"):
        write(tmp_path, name, waves(offset=offsets[name], light=120e-6 if name == "low_er" else 168e-6,
                                    sink=120e-6 if name == "low_er" else 168e-6))
    code, printed, error = run_post(tmp_path)
    assert code == 0, error
    assert printed["pwd_ui"] == pytest.approx(printed[f"pwd_{worse}_ui"])
    assert printed["pwd_ui"] == pytest.approx(2 * 100e-12 * 0.03 / 0.25 / UI, rel=0.01)
    assert printed["residual_pct"] == pytest.approx(0, abs=1e-6)


def test_post_fails_on_a_missing_point(tmp_path):
    write(tmp_path, "low_er", waves())
    code, printed, _ = run_post(tmp_path)
    assert code != 0
    assert "residual_pct" not in printed and "eye_overload_mv" not in printed


@pytest.mark.parametrize("damage", ["text", "columns", "short", "nan", "header"])
def test_post_fails_on_a_garbled_file(tmp_path, damage):
    write(tmp_path, "low_er", waves())
    write(tmp_path, "overload", waves(light=168e-6, sink=160e-6))
    path = tmp_path / "input_range_overload.txt"
    lines = path.read_text().splitlines()
    if damage == "text":
        lines[500] = "Error: timestep too small"
    elif damage == "columns":
        lines[500] = " ".join(lines[500].split()[:3])
    elif damage == "short":
        lines = lines[:50]
    elif damage == "nan":
        values = lines[500].split()
        values[3] = "nan"
        lines[500] = " ".join(values)
    else:
        lines[0] = "time v(sig) v(threshold) sink_current"
    path.write_text("\n".join(lines) + "\n")
    code, printed, _ = run_post(tmp_path)
    assert code != 0
    assert not printed


def test_post_fails_on_a_run_shorter_than_a_period(tmp_path):
    short = waves()
    keep = short["time"] < PRBS_START + 0.9 * PRBS_PERIOD
    short = {name: values[keep] for name, values in short.items()}
    write(tmp_path, "low_er", short)
    write(tmp_path, "overload", waves(light=168e-6, sink=160e-6))
    code, printed, _ = run_post(tmp_path)
    assert code != 0


def test_post_without_its_folder_fails():
    result = subprocess.run([sys.executable, "-m", "kaipra.input_range"], cwd=ROOT, capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0


def test_deck_sets_the_points_and_timing_that_the_post_reads():
    deck = (ROOT / "benches" / "input_range.sp").read_text()
    points = re.findall(r"^\s*alterparam iavg = (\S+)\n\s*alterparam ipp = (\S+)$", deck, re.MULTILINE)
    assert points == [("120u", "80u"), ("168u", "201u")]
    # each point's run writes the file named by its point
    assert list(input_range.POINTS) == re.findall(r"^\s*set point = (\w+)$", deck, re.MULTILINE)
    assert re.findall(r"wrdata (\S+)", deck) == ["input_range_{$point}.txt"]
    assert re.search(r"^\.param prbs_start_ns=2 period_ns=63\.5$", deck, re.MULTILINE)
    assert PRBS_START == 2e-9 and PRBS_PERIOD == pytest.approx(63.5e-9)
    assert input_range.POINTS == {"low_er": 80e-6, "overload": 201e-6}
    # the held run is two periods long and its second is measured, whole periods from PRBS_START
    assert re.search(r"^\.csparam run_length=\{\(prbs_start_ns\+2\*period_ns\)\*1n\}$", deck, re.MULTILINE)
    assert re.search(r"^\.csparam window_start=\{\(prbs_start_ns\+period_ns\)\*1n\}$", deck, re.MULTILINE)
    start, end = input_range.last_period(np.array([0.0, PRBS_START + 2 * PRBS_PERIOD]))
    assert (start, end) == pytest.approx((PRBS_START + PRBS_PERIOD, PRBS_START + 2 * PRBS_PERIOD))
