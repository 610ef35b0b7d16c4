import math
import os
import re
import shutil
import subprocess
import sys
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


def run_bench(folder, deck, standin, params=None, benches=None):
    # The deck's own text is kept. Its cell includes give way to the stand-in, whose defaults the extra
    # .param lines then override, and the kit goes, because every stand-in is built from ideal elements.
    # benches maps an included bench file to the one that takes its place.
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
        if line.startswith(".include ../benches/"):
            name = line.split("/")[-1]
            line = f".include {(benches or {}).get(name, ROOT / 'benches' / name)}"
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

CODED = "coded_frontend.spice"


def coded_params(zts, currents, **extra):
    params = {f"coded_zt{code}": zt for code, zt in enumerate(zts)}
    params.update({f"coded_current{code}": current for code, current in enumerate(currents)})
    params.update(extra)
    return params


def power_rows(currents, vdd=1.8):
    powers = [vdd * current * 1e3 for current in currents]
    steps = [(after - before) / powers[7] for before, after in zip(powers, powers[1:])]
    return powers, powers[0] / powers[7], max(steps), int(all(step > 0 for step in steps))


GRADED_ZTS = [4e3, 4.4e3, 4.2e3, 3.9e3, 4.1e3, 4.3e3, 3.8e3, 4e3]
GRADED_CURRENTS = [0.3e-3, 0.45e-3, 0.55e-3, 0.7e-3, 0.75e-3, 0.8e-3, 0.9e-3, 1e-3]


def test_code_span_reads_every_code(tmp_path):
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params(GRADED_ZTS, GRADED_CURRENTS))
    assert_clean(run, "power_ratio", "power_step_max", "power_monotonic", "zt_change_db", "zt_spread_db")

    powers, ratio, step, monotonic = power_rows(GRADED_CURRENTS)
    response = [one_pole_zt_db(zt, 2e9, 1e8) for zt in GRADED_ZTS]
    for code in range(8):
        assert run.figures[f"power_mw_code{code}"] == pytest.approx(powers[code], rel=1e-3)
        assert run.figures[f"zt_db_code{code}"] == pytest.approx(response[code], abs=0.02)
        assert run.figures[f"zt_tia_db_code{code}"] == pytest.approx(20 * math.log10(GRADED_ZTS[code] / 4), abs=0.01)
        assert run.figures[f"gain_post1_code{code}"] == pytest.approx(2, rel=1e-3)
        assert run.figures[f"gain_post2_code{code}"] == pytest.approx(2 / math.sqrt(1 + (1e8 / 2e9) ** 2), rel=1e-3)
        assert run.figures[f"bw_ghz_code{code}"] == pytest.approx(one_pole_bw(2e9) / 1e9, rel=0.01)
        assert abs(run.figures[f"peaking_db_code{code}"]) < 0.01
        assert run.figures[f"vcm_code{code}"] == pytest.approx(0.9 - GRADED_ZTS[code] * 67e-6, abs=1e-3)
        assert run.figures[f"vdd_stage_tia_code{code}"] == pytest.approx(0.9, abs=1e-3)
    assert run.figures["power_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert run.figures["power_step_max"] == pytest.approx(step, rel=1e-3)
    assert run.figures["power_monotonic"] == monotonic == 1
    assert run.figures["zt_change_db"] == pytest.approx(0, abs=0.01)
    assert run.figures["zt_spread_db"] == pytest.approx(20 * math.log10(4.4 / 3.8), abs=0.01)


def test_code_span_reads_the_offset_loop(tmp_path):
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params([4e3] * 8, [1e-3] * 8, coded_sink_overdrive=0.3))
    assert_clean(run)
    for code in (0, 7):
        for current in (40, 67, 120):
            assert run.figures[f"sink_ua_code{code}_i{current}"] == pytest.approx(0.5 * 1e-3 * 0.3 ** 2 * 1e6, rel=1e-3)
            # the drop across the stand-in's bank, pad less tia_out
            gap = 4e3 / 2 ** 2 * current * 1e-6
            assert run.figures[f"gap_mv_code{code}_i{current}"] == pytest.approx(gap * 1e3, abs=0.1)


@pytest.mark.parametrize("highest, lowest", [(1, 6), (6, 1)])
def test_code_span_spread_takes_highest_less_lowest(tmp_path, highest, lowest):
    zts = [4e3] * 8
    zts[highest], zts[lowest] = 5e3, 3e3
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params(zts, GRADED_CURRENTS))
    assert_clean(run, "zt_spread_db", "zt_change_db")
    assert run.figures["zt_spread_db"] == pytest.approx(20 * math.log10(5 / 3), abs=0.01)
    assert run.figures["zt_change_db"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("big_step", [1, 6])
def test_code_span_power_step_takes_the_largest(tmp_path, big_step):
    currents = [0.2e-3 + 0.1e-3 * code for code in range(8)]
    for code in range(big_step, 8):
        currents[code] += 0.15e-3
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params([4e3] * 8, currents))
    assert_clean(run, "power_step_max", "power_monotonic", "power_ratio")
    powers, ratio, step, monotonic = power_rows(currents)
    assert run.figures["power_step_max"] == pytest.approx(step, rel=1e-3)
    assert run.figures["power_step_max"] == pytest.approx(0.25 / 1.05, rel=1e-3)
    assert run.figures["power_ratio"] == pytest.approx(ratio, rel=1e-3)
    assert run.figures["power_monotonic"] == 1


@pytest.mark.parametrize("dip", [2, 7])
def test_code_span_power_dip_is_not_monotonic(tmp_path, dip):
    currents = list(GRADED_CURRENTS)
    currents[dip] = currents[dip - 1] - 0.01e-3
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params([4e3] * 8, currents))
    assert_clean(run, "power_monotonic")
    assert run.figures["power_monotonic"] == 0


def test_code_span_without_supply_draw_gives_no_ratio(tmp_path):
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params([4e3] * 8, [0] * 8))
    assert_no_figure(run, "power_ratio")


def test_code_span_without_a_3db_point_gives_no_bandwidth(tmp_path):
    run = run_bench(tmp_path, "code_span.sp", CODED, coded_params([4e3] * 8, [1e-3] * 8, coded_pole="1t"))
    assert_no_figure(run, "bw_ghz_code0")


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


def settled_tail(tau, run_end, block=200e-9, kick=0.1):
    # average over the last block of a first-order integrator node released kick above its level at time 0
    return kick * tau / block * (math.exp(-(run_end - block) / tau) - math.exp(-run_end / tau))


# The windows end halfway through the next data edge and ngspice's avg drops the last part-step,
# so the bench reads about 2% under the exact average. We allow 3%.
WANDER_TOLERANCE = 0.03

# The stand-in's integrator node settles at offset_filter_tau. At its default of 1 us the 3 us settling run
# ends 5.5 mV out, and at 200 ns well under a microvolt out.
SETTLED = {"offset_filter_tau": "200n"}


def run_wander(folder, params=None, standin="high_pass_frontend.spice"):
    return run_bench(folder, "wander.sp", standin, {**SETTLED, **(params or {})})


@pytest.mark.parametrize("tau", [200e-9, 100e-9])
@pytest.mark.parametrize("sign", [-1, 1])
def test_wander_reads_high_pass_droop(tmp_path, tau, sign):
    run = run_wander(tmp_path, {"frontend_droop_tau": tau, "frontend_sign": sign})
    assert_clean(run, "wander_pct", "wander_ones_pct", "wander_zeros_pct", "swing_mv")

    answer = wander_answer(tau, sign=sign)
    assert run.figures["wander_ones_pct"] == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_zeros_pct"] == pytest.approx(answer["zeros"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_pct"] == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert run.figures["swing_mv"] == pytest.approx(320, rel=0.03)


@pytest.mark.parametrize("tau", [200e-9, 100e-9])
@pytest.mark.parametrize("sign", [-1, 1])
def test_wander_reads_the_threshold_following_sig(tmp_path, tau, sign):
    # A flat front end with a threshold that low-passes sig: the slicer input, sig less threshold, is the
    # same first-order high-pass of the light, while sig alone does not droop.
    run = run_wander(tmp_path, {"frontend_droop_tau": 1, "offset_threshold_tau": tau, "frontend_sign": sign})
    assert_clean(run, "wander_pct", "wander_ones_pct", "wander_zeros_pct", "wander_sig_ones_pct",
                 "wander_sig_zeros_pct")

    answer = wander_answer(tau, sign=sign)
    assert run.figures["wander_ones_pct"] == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_zeros_pct"] == pytest.approx(answer["zeros"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_sig_ones_pct"] < 0.05
    assert run.figures["wander_sig_zeros_pct"] < 0.05


def test_wander_sig_alone_reads_the_droop(tmp_path):
    run = run_wander(tmp_path, {"frontend_droop_tau": 100e-9})
    assert_clean(run, "wander_sig_ones_pct", "wander_sig_zeros_pct")
    answer = wander_answer(100e-9)
    assert run.figures["wander_sig_ones_pct"] == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert run.figures["wander_sig_zeros_pct"] == pytest.approx(answer["zeros"], rel=WANDER_TOLERANCE)


@pytest.mark.parametrize("above, below", [(1, 2), (2, 1)])
def test_wander_picks_the_worse_run(tmp_path, above, below):
    run = run_wander(tmp_path, {"frontend_gain_above": above, "frontend_gain_below": below})
    assert_clean(run, "wander_pct", "wander_ones_pct", "wander_zeros_pct")

    answer = wander_answer(200e-9, above=above, below=below)
    ones, zeros = run.figures["wander_ones_pct"], run.figures["wander_zeros_pct"]
    assert ones == pytest.approx(answer["ones"], rel=WANDER_TOLERANCE)
    assert zeros == pytest.approx(answer["zeros"], rel=WANDER_TOLERANCE)
    assert abs(ones - zeros) > 1
    assert run.figures["wander_pct"] == max(ones, zeros)


@pytest.mark.parametrize("overdrive", [0.35, 0.38])
def test_wander_reads_sink_residual(tmp_path, overdrive):
    run = run_wander(tmp_path, {"offset_sink_overdrive": overdrive, "offset_sink_overdrive_code0": overdrive})
    assert_clean(run, "residual_pct", "residual_code7_pct", "residual_code0_pct", "residual_average_only_code7_pct",
                 "residual_average_only_code0_pct")

    sink = 0.5 * 100e-6 * 10 * overdrive ** 2
    residual = 100 * abs(67e-6 - sink) / 67e-6
    for name in ("residual_code7_pct", "residual_code0_pct", "residual_pct", "residual_average_only_code7_pct",
                 "residual_average_only_code0_pct"):
        assert run.figures[name] == pytest.approx(residual, abs=0.01)


def test_wander_reads_the_integrator_settling(tmp_path):
    # The stand-in's integrator node is a 450 ns filter released 0.1 V above its level. Block averages of
    # such a node fall geometrically, so each estimate is exactly its run's last block's distance from the
    # level: 200 ns up to 3 us in the settling run, and 100 ns up to 3.6 us in the pattern run, which carries
    # the node on. That last block also gives the shift under the pattern.
    tau = 450e-9
    run = run_wander(tmp_path, {"offset_filter_tau": tau})
    names = [f"{run_name}_remaining_code{code}_uv" for code in (7, 0) for run_name in ("settling", "pattern")]
    assert_clean(run, "threshold_shift_mv", *names)

    settling, pattern = settled_tail(tau, 3e-6), settled_tail(tau, 3.6e-6, block=100e-9)
    assert (settling, pattern) == pytest.approx((160.2e-6, 37.6e-6), abs=0.1e-6)
    for code in (7, 0):
        assert run.figures[f"settling_remaining_code{code}_uv"] == pytest.approx(settling * 1e6, rel=0.01)
        assert run.figures[f"pattern_remaining_code{code}_uv"] == pytest.approx(pattern * 1e6, rel=0.01)
    assert run.figures["threshold_shift_mv"] == pytest.approx(pattern * 1e3, rel=0.01)


def test_wander_reports_a_settled_integrator_at_the_floor(tmp_path):
    run = run_wander(tmp_path)
    names = [f"{run_name}_remaining_code{code}_uv" for code in (7, 0) for run_name in ("settling", "pattern")]
    assert_clean(run, *names)
    for name in names:
        assert run.figures[name] == 10


@pytest.mark.parametrize("tau", ["1u", "600n"])
def test_wander_stops_on_an_integrator_still_settling(tmp_path, tau):
    # At 600 ns the node is still 0.8 mV out after 3 us but moves only 0.3 mV a block, which a bound of 1 mV
    # on the last change would pass.
    run = run_wander(tmp_path, {"offset_filter_tau": tau})
    assert run.voided
    assert re.search(r"^Error: the integrator ends the code-7 settling run about \S+ uV from its settled level",
                     run.log, re.MULTILINE)
    seconds = float(tau.replace("u", "e-6").replace("n", "e-9"))
    assert run.figures["settling_remaining_code7_uv"] == pytest.approx(settled_tail(seconds, 3e-6) * 1e6, rel=0.01)
    assert settled_tail(seconds, 3e-6) > 200e-6
    for name in ("residual_average_only_code7_pct", "residual_code7_pct", "residual_pct",
                 "pattern_remaining_code7_uv"):
        assert name not in run.figures


def test_wander_stops_on_an_integrator_that_does_not_decay(tmp_path):
    # A current growing with time is pushed into the node, so its block-to-block changes grow.
    standin = (CASES / "high_pass_frontend.spice").read_text()
    assert "\nCdrive drive vss" in standin
    ramping = tmp_path / "ramping_frontend.spice"
    ramping.write_text(standin.replace("\nCdrive drive vss", "\nBramp vss drive i = 1e3 * time\nCdrive drive vss"))
    run = run_bench(tmp_path, "wander.sp", ramping, {"offset_filter_tau": "1m"})
    assert run.voided
    assert re.search(r"^Error: the integrator.s changes from block to block do not shrink in the code-7 settling run",
                     run.log, re.MULTILINE)
    assert "settling_remaining_code7_uv" not in run.figures
    assert "residual_pct" not in run.figures


@pytest.mark.parametrize("code7, code0", [(0.33, 0.36), (0.36, 0.33)])
def test_wander_residual_takes_the_worse_code(tmp_path, code7, code0):
    run = run_wander(tmp_path, {"offset_sink_overdrive": code7, "offset_sink_overdrive_code0": code0})
    assert_clean(run, "residual_pct", "residual_code7_pct", "residual_code0_pct")

    residual = {name: 100 * abs(67e-6 - 0.5 * 100e-6 * 10 * overdrive ** 2) / 67e-6
                for name, overdrive in (("code7", code7), ("code0", code0))}
    assert run.figures["residual_code7_pct"] == pytest.approx(residual["code7"], abs=0.01)
    assert run.figures["residual_code0_pct"] == pytest.approx(residual["code0"], abs=0.01)
    assert run.figures["residual_pct"] == pytest.approx(max(residual.values()), abs=0.01)


@pytest.mark.parametrize("overdrive", [0.15, 0.2])
def test_wander_stops_on_a_loop_that_leaves_half_the_current(tmp_path, overdrive):
    run = run_wander(tmp_path, {"offset_sink_overdrive": overdrive, "offset_sink_overdrive_code0": 0.35})
    assert_clean(run, "residual_pct", "residual_code7_pct", "residual_average_only_code7_pct")

    sink = 0.5 * 100e-6 * 10 * overdrive ** 2
    residual = 100 * abs(67e-6 - sink) / 67e-6
    assert residual > 50
    assert run.figures["residual_pct"] == pytest.approx(residual, abs=0.01)
    assert run.figures["residual_code7_pct"] == pytest.approx(residual, abs=0.01)
    # the pattern runs are skipped, code 0 included
    for name in ("residual_code0_pct", "threshold_shift_mv", "pattern_remaining_code7_uv",
                 "settling_remaining_code0_uv"):
        assert name not in run.figures


def test_wander_without_swing_gives_no_figure(tmp_path):
    run = run_wander(tmp_path, {"frontend_zt": 0})
    assert_no_figure(run, "wander_pct")


def test_wander_without_the_sink_device_gives_no_residual(tmp_path):
    standin = (CASES / "high_pass_frontend.spice").read_text()
    renamed = tmp_path / "renamed_sink_frontend.spice"
    renamed.write_text(standin.replace("\nXMS ", "\nXMSINK "))
    run = run_wander(tmp_path, standin=renamed)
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



# input_range

def loop_residual(light, bank=2e3, gain=10, overdrive=0.4):
    # loop_frontend at rest: drive sits loop_gain times the bank's drop above its level, and the
    # square-law sink follows drive, so the current left y solves y = light - 0.5 mA/V^2 (overdrive + G y)^2
    slope = gain * bank
    left = np.roots([0.5e-3 * slope ** 2, 1e-3 * slope * overdrive + 1, 0.5e-3 * overdrive ** 2 - light])
    return left[left > 0][0]


def run_input_range(folder, params=None, standin="loop_frontend.spice"):
    run = run_bench(folder, "input_range.sp", standin, params,
                    benches={"optical_path.spice": CASES / "flat_optical_path.spice"})
    post = subprocess.run([sys.executable, "-m", "kaipra.input_range"], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})
    return run, Run(post.returncode, post.stdout + post.stderr)


POINTS = (("low_er", 120e-6, 80e-6), ("overload", 168e-6, 201e-6))


def test_input_range_reads_a_linear_loop(tmp_path):
    run, post = run_input_range(tmp_path)
    names = [f"{figure}_{point}{unit}" for point, _, _ in POINTS
             for figure, unit in (("sink_op", "_ua"), ("residual_free", "_pct"), ("drive_remaining", "_uv"),
                                  ("bank_drop", "_mv"), ("gap", "_mv"))]
    assert_clean(run, *names)
    assert_clean(post, "eye_low_er_mv", "eye_overload_mv", "pwd_ui", "residual_pct")

    # PRBS7 holds 64 ones and 63 zeros, so a period's light sits i_pp / 254 above the average. The free run's
    # 1 ns steps place the repeated pattern's later edges less exactly, which moves a period's light by about
    # 0.03 uA, and the held run takes the integrator from there, so the residuals get 2%.
    residuals = {}
    for name, average, swing in POINTS:
        left = loop_residual(average + swing / 254)
        residuals[name] = 100 * left / swing
        assert post.figures[f"residual_{name}_pct"] == pytest.approx(residuals[name], rel=0.02)
        assert run.figures[f"residual_free_{name}_pct"] == pytest.approx(residuals[name], rel=0.02)
        assert run.figures[f"bank_drop_{name}_mv"] == pytest.approx(2e3 * left * 1e3, rel=0.02)
        assert run.figures[f"sink_op_{name}_ua"] == pytest.approx((average - loop_residual(average)) * 1e6, rel=1e-3)
        assert 0 < run.figures[f"drive_remaining_{name}_uv"] < 20
        assert abs(run.figures[f"gap_{name}_mv"]) < 0.2
        assert post.figures[f"pwd_{name}_ui"] < 0.002
    assert post.figures["eye_low_er_mv"] == pytest.approx(4e3 * 80e-6 * 1e3, rel=0.002)
    assert post.figures["eye_overload_mv"] == pytest.approx(4e3 * 201e-6 * 1e3, rel=0.002)
    assert residuals["low_er"] > residuals["overload"] + 0.5
    assert post.figures["residual_pct"] == pytest.approx(residuals["low_er"], rel=0.02)


def test_input_range_doubled_transimpedance_doubles_the_eye(tmp_path):
    run, post = run_input_range(tmp_path, {"loop_zt": "8k"})
    assert_clean(post, "eye_low_er_mv", "eye_overload_mv")
    assert post.figures["eye_low_er_mv"] == pytest.approx(8e3 * 80e-6 * 1e3, rel=0.002)
    assert post.figures["eye_overload_mv"] == pytest.approx(8e3 * 201e-6 * 1e3, rel=0.002)


def test_input_range_doubled_integrator_gain_halves_the_residual(tmp_path):
    run, post = run_input_range(tmp_path, {"loop_gain": 20})
    assert_clean(post, "residual_pct")
    for name, average, swing in POINTS:
        left = loop_residual(average + swing / 254, gain=20)
        assert post.figures[f"residual_{name}_pct"] == pytest.approx(100 * left / swing, rel=0.02)
    assert post.figures["residual_low_er_pct"] < 0.6 * 100 * loop_residual(120e-6 + 80e-6 / 254) / 80e-6


def test_input_range_reversed_loop_leaves_the_light(tmp_path):
    # Reversed, the stand-in's loop rests with its sink cut off, so all the light is left. Its integrator
    # then heads for its own level at loop_filter_tau, which is made short enough to settle there.
    run, post = run_input_range(tmp_path, {"loop_sign": -1, "loop_filter_tau": "50n"})
    assert_clean(post, "residual_pct")
    assert post.figures["residual_low_er_pct"] == pytest.approx(100 * (120e-6 + 80e-6 / 254) / 80e-6, rel=0.01)
    assert post.figures["residual_pct"] == pytest.approx(post.figures["residual_low_er_pct"])


def test_input_range_stops_on_an_integrator_still_moving(tmp_path):
    # A slow integrator pushed by 100 uA into 1 nF climbs about 6 mV a period, so the free run has not settled.
    run, post = run_input_range(tmp_path, {"loop_filter_tau": "1m", "loop_kick": "100u"})
    assert run.voided
    assert "gap_low_er_mv" not in run.figures
    assert post.returncode != 0
    assert_no_figure(post, "residual_pct")


def test_input_range_stops_on_an_integrator_speeding_up(tmp_path):
    # A kick that grows with time makes each period's change larger than the one before.
    standin = (CASES / "loop_frontend.spice").read_text()
    kick = "Bkick vss drive i = time > 0 ? {loop_kick} : 0"
    assert kick in standin
    growing = tmp_path / "growing_loop_frontend.spice"
    growing.write_text(standin.replace(kick, "Bkick vss drive i = {loop_kick} * time / 1u"))
    run, post = run_input_range(tmp_path, {"loop_filter_tau": "1m", "loop_kick": "100u"}, standin=growing)
    assert run.voided
    assert re.search(r"^Error: the integrator.s changes from period to period do not shrink in the low_er free run",
                     run.log, re.MULTILINE)
    assert "drive_remaining_low_er_uv" not in run.figures and "gap_low_er_mv" not in run.figures
    assert post.returncode != 0


PRBS7_PERIOD = 63.5e-9
OPEN_LOOP = {"loop_gain": 0.01, "loop_filter_tau": "500n"}


def open_loop_tail(kick, tau=500e-9, gain=0.01, bank=2e3, swing=80e-6, periods=12):
    # At a loop gain of 0.01 the stand-in's integrator is nearly a plain filter. The kick and the pattern's
    # extra light (i_pp / 254) move its level, and the node approaches it at tau over 1 + G, G being gain
    # times bank times the sink's 0.4 mS. The result is the last period's average distance from that level.
    loop = gain * bank * 0.4e-3
    settling = tau / (1 + loop)
    shift = (kick * 1e6 + gain * bank * swing / 254) / (1 + loop)
    end = 2e-9 + periods * PRBS7_PERIOD
    fall = math.exp(-(end - PRBS7_PERIOD) / settling) - math.exp(-end / settling)
    return shift * settling / PRBS7_PERIOD * fall


def test_input_range_reads_the_remaining_error_of_a_slow_integrator(tmp_path):
    run, post = run_input_range(tmp_path, {**OPEN_LOOP, "loop_kick": "0.4n"})
    assert_clean(run, "drive_remaining_low_er_uv", "drive_remaining_overload_uv", "gap_low_er_mv")
    assert_clean(post, "residual_pct")
    tail = open_loop_tail(0.4e-9)
    assert tail == pytest.approx(92.2e-6, abs=0.1e-6)
    assert run.figures["drive_remaining_low_er_uv"] == pytest.approx(tail * 1e6, rel=0.03)


def test_input_range_stops_at_the_remaining_error_bound(tmp_path):
    # 1 nA leaves the node about 0.23 mV out while it moves only 31 uV a period, which a bound of 1 mV on
    # the last period's change would pass.
    run, post = run_input_range(tmp_path, {**OPEN_LOOP, "loop_kick": "1n"})
    assert run.voided
    assert re.search(r"^Error: the integrator ends the low_er free run about \S+ uV from its settled level",
                     run.log, re.MULTILINE)
    tail = open_loop_tail(1e-9)
    assert tail > 200e-6
    assert run.figures["drive_remaining_low_er_uv"] == pytest.approx(tail * 1e6, rel=0.03)
    last_change = abs(run.figures["shift_area0"] - run.figures["shift_area1"]) / PRBS7_PERIOD
    assert 28e-6 < last_change < 34e-6
    assert "gap_low_er_mv" not in run.figures and "drive_remaining_overload_uv" not in run.figures
    assert post.returncode != 0
    assert_no_figure(post, "residual_pct")


def test_input_range_judges_a_run_at_the_turn_by_its_hump(tmp_path):
    # A kick that stops 10.5 periods into the free run lifts the node about 1.4 mV and lets it fall back
    # slowly. The last two period averages differ by about 25 uV while the node is still 1.4 mV out, and the
    # estimate, which is taken from the rise before the turn, is over the bound.
    standin = (CASES / "loop_frontend.spice").read_text()
    kick = "Bkick vss drive i = time > 0 ? {loop_kick} : 0"
    assert kick in standin
    pulsed = tmp_path / "pulsed_loop_frontend.spice"
    pulse = "Bkick vss drive i = time > 0 && time < {loop_kick_end} ? {loop_kick} : 0"
    pulsed.write_text(standin.replace(kick, pulse))
    run, post = run_input_range(tmp_path, {**OPEN_LOOP, "loop_filter_tau": "2u", "loop_kick": "5n",
                                           "loop_kick_end": "668.75n"},
                                standin=pulsed)
    assert run.voided
    assert re.search(r"^Error: the integrator ends the low_er free run about \S+ uV from its settled level",
                     run.log, re.MULTILINE)
    assert run.figures["drive_remaining_low_er_uv"] > 250
    areas = [run.figures[f"shift_area{back}"] for back in range(2)]
    assert abs(areas[0] - areas[1]) / PRBS7_PERIOD < 30e-6
    assert "gap_low_er_mv" not in run.figures


# bank_resistance

BANK_LEGS = (70e3, 60e3, 50e3, 40e3, 30e3, 20e3, 10e3)


def ideal_bank_resistance(code, top=1e3, base=4e3, legs=BANK_LEGS, switch=1e3):
    # leg k is in at code k and above
    conductance = 1 / base + sum(1 / (leg + switch) for number, leg in enumerate(legs, 1) if code >= number)
    return top + 1 / conductance


def test_bank_resistance_reads_every_code(tmp_path):
    run = run_bench(tmp_path, "bank_resistance.sp", "ideal_bank.spice")
    assert_clean(run)
    for code in range(8):
        for side in ("low", "mid", "high"):
            for bank in ("tia", "post"):
                assert run.figures[f"r_{bank}_{side}_code{code}"] == pytest.approx(ideal_bank_resistance(code), rel=1e-3)
    for leg, resistance in enumerate(BANK_LEGS, 1):
        for side in ("low", "mid", "high"):
            for bank in ("tia", "post"):
                share = run.figures[f"switch_pct_{bank}_{side}_leg{leg}"]
                assert share == pytest.approx(100 * 1e3 / (resistance + 1e3), rel=1e-3)


def test_bank_resistance_doubled_switch_doubles_its_share(tmp_path):
    run = run_bench(tmp_path, "bank_resistance.sp", "ideal_bank.spice", {"bank_switch": "2k"})
    assert_clean(run)
    assert run.figures["switch_pct_post_high_leg7"] == pytest.approx(100 * 2e3 / 12e3, rel=1e-3)
    assert run.figures["switch_pct_tia_low_leg1"] == pytest.approx(100 * 2e3 / 72e3, rel=1e-3)
    assert run.figures["r_post_mid_code7"] == pytest.approx(ideal_bank_resistance(7, switch=2e3), rel=1e-3)


def test_bank_resistance_checks_each_end_of_the_bias_range(tmp_path):
    # A switch whose resistance follows its stage-side voltage shows where each bank is checked.
    standin = (CASES / "ideal_bank.spice").read_text().replace("? {bank_switch} :", "? {bank_switch}*v(b,vss) :")
    (tmp_path / "biased_bank.spice").write_text(standin)
    run = run_bench(tmp_path, "bank_resistance.sp", tmp_path / "biased_bank.spice")
    assert_clean(run)
    for bank, swing in (("tia", 0.08), ("post", 0.15)):
        for side, bias in (("low", 0.70 - swing), ("mid", 0.775), ("high", 0.85 + swing)):
            switch = 1e3 * bias
            assert run.figures[f"switch_pct_{bank}_{side}_leg7"] == pytest.approx(100 * switch / (10e3 + switch), rel=1e-3)
    assert run.figures["switch_pct_post_high_leg7"] > run.figures["switch_pct_tia_high_leg7"]


@pytest.mark.parametrize("code", [1, 6])
def test_bank_resistance_tells_each_code_apart(tmp_path, code):
    # A leg dropped from one code must show at that code and no other.
    standin = (CASES / "ideal_bank.spice").read_text()
    threshold = f"v(code,vss) > {code - 0.5}"
    assert threshold in standin
    standin = standin.replace(threshold, f"v(code,vss) > {code + 0.5}")
    (tmp_path / "late_bank.spice").write_text(standin)
    run = run_bench(tmp_path, "bank_resistance.sp", tmp_path / "late_bank.spice")
    assert_clean(run)
    for other in range(8):
        expected = ideal_bank_resistance(other)
        if other == code:
            legs = list(BANK_LEGS)
            legs[code - 1] = 1e15
            expected = ideal_bank_resistance(other, legs=legs)
            assert expected > ideal_bank_resistance(other) * 1.01
        assert run.figures[f"r_tia_mid_code{other}"] == pytest.approx(expected, rel=1e-3)


def test_bank_resistance_open_bank_gives_no_figure(tmp_path):
    standin = (CASES / "ideal_bank.spice").read_text().replace("Rtop a node {bank_top}", "Rtop a node 1e15")
    (tmp_path / "open_bank.spice").write_text(standin)
    run = run_bench(tmp_path, "bank_resistance.sp", tmp_path / "open_bank.spice")
    assert_no_figure(run, "r_tia_mid_code0")
