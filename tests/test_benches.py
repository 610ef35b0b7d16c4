import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


class Run:
    def __init__(self, returncode, log):
        self.returncode = returncode
        self.log = log
        self.figures = {}
        for line in log.splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                self.figures[match.group(1)] = value

    @property
    def voided(self):
        # an ngspice error, a failed measure or a non-zero exit voids the run
        return (self.returncode != 0 or "failed!" in self.log
                or re.search(r"^\s*Error", self.log, re.MULTILINE) is not None)


def run_bench(folder, deck, standin, params=None):
    # The deck's own text is kept. Its cell includes give way to the stand-in, whose defaults the extra
    # .param lines then override, and the kit goes, because every stand-in is built from ideal elements.
    title, *body = (ROOT / "benches" / deck).read_text().splitlines()
    inserted = [f".include {Path(CASES, standin)}"]
    inserted += [f".param {name}={value}" for name, value in (params or {}).items()]

    lines = [title]
    placed = False
    for line in body:
        if line.startswith(".include ../cells/"):
            if not placed:
                lines += inserted
                placed = True
            continue
        if line.startswith(".lib "):
            continue
        lines.append(line)
    if not placed:
        lines[1:1] = inserted

    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / deck).write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=300)
    return Run(result.returncode, result.stdout + result.stderr)


def assert_clean(run, *names):
    assert not run.voided, run.log[-3000:]
    for name in names:
        assert name in run.figures, f"{name} not printed"


def assert_no_figure(run, name):
    assert name not in run.figures or run.voided, f"{name} = {run.figures.get(name)} from a broken input"


# frontend_ac

def one_pole_zt_db(zt, pole, frequency):
    return 20 * math.log10(zt) - 10 * math.log10(1 + (frequency / pole) ** 2)


def one_pole_bw(pole, reference=1e8):
    # the -3 dB point is taken from the level at 100 MHz, not from DC
    return pole * math.sqrt(10 ** 0.3 * (1 + (reference / pole) ** 2) - 1)


@pytest.mark.parametrize("zt, pole", [(4e3, 2e9), (8e3, 2e9), (4e3, 1e9)])
@pytest.mark.parametrize("sign", [-1, 1])
def test_frontend_ac_reads_one_pole(tmp_path, zt, pole, sign):
    run = run_bench(tmp_path, "frontend_ac.sp", "first_order_frontend.spice",
                    {"frontend_zt_code7": zt, "frontend_pole": pole, "frontend_sign": sign})
    assert_clean(run, "zt_db", "bw_ghz", "gd500_ps", "peaking_db", "power_mw")

    assert run.figures["zt_db"] == pytest.approx(one_pole_zt_db(zt, pole, 1e8), abs=0.02)
    assert run.figures["bw_ghz"] == pytest.approx(one_pole_bw(pole) / 1e9, rel=0.01)
    group_delay = 1 / (2 * math.pi * pole) / (1 + (5e8 / pole) ** 2)
    assert run.figures["gd500_ps"] == pytest.approx(group_delay * 1e12, rel=0.01)
    assert abs(run.figures["peaking_db"]) < 0.01
    assert run.figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_frontend_ac_doubled_zt_reads_6_db_more(tmp_path):
    zt_db = {}
    for zt in ("4k", "8k"):
        folder = tmp_path / zt
        folder.mkdir()
        run = run_bench(folder, "frontend_ac.sp", "first_order_frontend.spice", {"frontend_zt_code7": zt})
        assert_clean(run, "zt_db")
        zt_db[zt] = run.figures["zt_db"]
    assert zt_db["4k"] == pytest.approx(72.04, abs=0.05)
    assert zt_db["8k"] - zt_db["4k"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_frontend_ac_without_a_3db_point_gives_no_bandwidth(tmp_path):
    run = run_bench(tmp_path, "frontend_ac.sp", "first_order_frontend.spice", {"frontend_pole": "1t"})
    assert "zt_db" in run.figures
    assert_no_figure(run, "bw_ghz")


# code_span

def code_span_answer(zt_code0, zt_code7, current_code0, current_code7):
    return current_code0 / current_code7, abs(20 * math.log10(zt_code0 / zt_code7))


@pytest.mark.parametrize("zt_code0, current_code0", [(8e3, 0.25e-3), (2e3, 4e-3)])
def test_code_span_reads_power_ratio_and_zt_change(tmp_path, zt_code0, current_code0):
    params = {"frontend_zt_code0": zt_code0, "frontend_zt_code7": 4e3,
              "frontend_current_code0": current_code0, "frontend_current_code7": 2e-3}
    run = run_bench(tmp_path, "code_span.sp", "first_order_frontend.spice", params)
    assert_clean(run, "power_ratio", "zt_change_db", "power7_mw", "power0_mw", "bw0_ghz")

    ratio, change = code_span_answer(zt_code0, 4e3, current_code0, 2e-3)
    assert run.figures["power_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert run.figures["zt_change_db"] == pytest.approx(change, abs=0.01)
    assert run.figures["power7_mw"] == pytest.approx(1.8 * 2e-3 * 1e3, rel=1e-3)
    assert run.figures["power0_mw"] == pytest.approx(1.8 * current_code0 * 1e3, rel=1e-3)
    assert run.figures["bw0_ghz"] == pytest.approx(one_pole_bw(2e9) / 1e9, rel=0.01)


def test_code_span_without_supply_draw_gives_no_ratio(tmp_path):
    run = run_bench(tmp_path, "code_span.sp", "first_order_frontend.spice",
                    {"frontend_current_code0": 0, "frontend_current_code7": 0})
    assert_no_figure(run, "power_ratio")


def test_code_span_without_a_3db_point_gives_no_bandwidth(tmp_path):
    run = run_bench(tmp_path, "code_span.sp", "first_order_frontend.spice", {"frontend_pole": "1t"})
    assert_no_figure(run, "bw0_ghz")


# wander

def wander_pattern(polarity, average=67e-6, swing=80e-6):
    one, zero = average + polarity * swing / 2, average - polarity * swing / 2
    points = [(0.0, average), (1.975e-9, average), (2.025e-9, one)]
    level = one
    for edge in range(4, 20, 2):
        points.append((edge * 1e-9 - 25e-12, level))
        level = zero if level == one else one
        points.append((edge * 1e-9 + 25e-12, level))
    return points + [(33.975e-9, one), (34.025e-9, zero), (36e-9, zero)]


def high_pass_response(points, tau, gain):
    # exact first-order response to each linear piece
    times, values, state = [0.0], [0.0], 0.0
    for (start, current_start), (end, current_end) in zip(points, points[1:]):
        slope = gain * (current_end - current_start) / (end - start)
        grid = np.linspace(start, end, 2001)[1:]
        piece = slope * tau + (state - slope * tau) * np.exp(-(grid - start) / tau)
        times.extend(grid)
        values.extend(piece)
        state = piece[-1]
    return np.array(times), np.array(values)


def window_average(times, values, start, end):
    samples = np.interp(np.linspace(start, end, 20001), times, values)
    return np.mean((samples[:-1] + samples[1:]) / 2)


def wander_answer(tau, zt=4e3, sign=-1, above=1.0, below=1.0):
    answer = {}
    for name, polarity in (("ones", 1), ("zeros", -1)):
        times, high_pass = high_pass_response(wander_pattern(polarity), tau, sign * zt)
        sig = 0.9 + above * np.maximum(high_pass, 0) + below * np.minimum(high_pass, 0)
        ref, other, end = (window_average(times, sig, start * 1e-9, stop * 1e-9)
                           for start, stop in ((15.5, 16), (17.5, 18), (33.5, 34)))
        answer[name] = 100 * abs(end - ref) / abs(other - ref)
    return answer


# The windows end halfway through the next data edge and ngspice's avg drops the last part-step,
# so the bench reads about 2% under the exact average. We allow 3%.
WANDER_TOLERANCE = 0.03


@pytest.mark.parametrize("tau", [200e-9, 100e-9])
@pytest.mark.parametrize("sign", [-1, 1])
def test_wander_reads_high_pass_droop(tmp_path, tau, sign):
    run = run_bench(tmp_path, "wander.sp", "high_pass_frontend.spice",
                    {"frontend_droop_tau": tau, "frontend_sign": sign})
    assert_clean(run, "wander_pct", "wander_ones_pct", "wander_zeros_pct", "swing_mv")

    answer = wander_answer(tau, sign=sign)
    assert run.figures["wander_ones_pct"] == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_zeros_pct"] == pytest.approx(answer["zeros"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_pct"] == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert run.figures["swing_mv"] == pytest.approx(320, rel=0.03)


@pytest.mark.parametrize("above, below", [(1, 2), (2, 1)])
def test_wander_picks_the_worse_run(tmp_path, above, below):
    run = run_bench(tmp_path, "wander.sp", "high_pass_frontend.spice",
                    {"frontend_gain_above": above, "frontend_gain_below": below})
    assert_clean(run, "wander_pct", "wander_ones_pct", "wander_zeros_pct")

    answer = wander_answer(200e-9, above=above, below=below)
    ones, zeros = run.figures["wander_ones_pct"], run.figures["wander_zeros_pct"]
    assert ones == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert zeros == pytest.approx(answer["zeros"], rel=WANDER_TOLERANCE)
    assert abs(ones - zeros) > 1
    assert run.figures["wander_pct"] == max(ones, zeros)


@pytest.mark.parametrize("overdrive", [0.35, 0.38])
def test_wander_reads_sink_residual_and_filter_settling(tmp_path, overdrive):
    run = run_bench(tmp_path, "wander.sp", "high_pass_frontend.spice", {"offset_sink_overdrive": overdrive})
    assert_clean(run, "residual_pct", "threshold_shift_mv")

    sink = 0.5 * 100e-6 * 10 * overdrive ** 2
    assert run.figures["residual_pct"] == pytest.approx(100 * abs(67e-6 - sink) / 67e-6, abs=0.01)

    # filter of 1 us released 0.1 V above its operating point, averaged from 5.8 us to 6 us
    tau = 1e-6
    shift = 0.1 * tau / 0.2e-6 * (math.exp(-5.8e-6 / tau) - math.exp(-6e-6 / tau))
    assert run.figures["threshold_shift_mv"] == pytest.approx(shift * 1e3, rel=0.02)


def test_wander_without_swing_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, "wander.sp", "high_pass_frontend.spice", {"frontend_zt": 0})
    assert_no_figure(run, "wander_pct")


def test_wander_without_the_sink_device_gives_no_residual(tmp_path):
    standin = (CASES / "high_pass_frontend.spice").read_text()
    renamed = tmp_path / "renamed_sink_frontend.spice"
    renamed.write_text(standin.replace("\nXMS ", "\nXMSINK "))
    run = run_bench(tmp_path, "wander.sp", renamed)
    assert_no_figure(run, "residual_pct")


# frontend_noise

BOLTZMANN = 1.380649e-23


@pytest.mark.parametrize("resistance", [1e3, 4e3])
def test_frontend_noise_reads_a_resistor(tmp_path, resistance):
    # 4kT/R over 100 kHz to 1.5 GHz at ngspice's default 27 C; the pad's 100 fF makes no difference
    # to an input-referred figure.
    expected = math.sqrt(4 * BOLTZMANN * 300.15 / resistance * (1.5e9 - 1e5)) * 1e6
    run = run_bench(tmp_path, "frontend_noise.sp", "resistor_frontend.spice", {"frontend_resistance": resistance})
    assert_clean(run, "noise_ua")
    assert run.figures["noise_ua"] == pytest.approx(expected, rel=0.02)


def test_frontend_noise_without_gain_fails(tmp_path):
    standin = (CASES / "resistor_frontend.spice").read_text().replace("Esig sig vss pad vss 1", "Rsig sig vss 1k")
    (tmp_path / "deaf_frontend.spice").write_text(standin)
    run = run_bench(tmp_path, "frontend_noise.sp", tmp_path / "deaf_frontend.spice")
    assert_no_figure(run, "noise_ua")

