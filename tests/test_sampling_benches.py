import re
import shutil

import numpy as np
import pytest

from test_benches import CASES, assert_clean, assert_no_figure, run_bench

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


# phase_trim

def trim_params(steps, first=100.0):
    delays = np.concatenate([[first], first + np.cumsum(steps)])
    return {f"trim_delay{code}": f"{delay:g}p" for code, delay in enumerate(delays)}


UNIFORM = [10.0] * 15
FIRST_LARGEST = [14.0] + [10.0] * 14
LAST_LARGEST = [10.0] * 14 + [14.0]
DIP = [10.0] * 7 + [-3.0] + [10.0] * 7


@pytest.mark.parametrize("steps", [UNIFORM, FIRST_LARGEST, LAST_LARGEST, DIP],
                         ids=["uniform", "first_largest", "last_largest", "dip"])
def test_phase_trim_reads_steps_range_and_monotonic(tmp_path, steps):
    run = run_bench(tmp_path, "phase_trim.sp", "ramp_delay_trim.spice", trim_params(steps))
    assert_clean(run, "step_max_ps", "step_min_ps", "range_ps", "monotonic", "delay_code0_ps")

    assert run.figures["step_max_ps"] == pytest.approx(max(steps), abs=0.1)
    assert run.figures["step_min_ps"] == pytest.approx(min(steps), abs=0.1)
    assert run.figures["range_ps"] == pytest.approx(sum(steps), abs=0.2)
    assert run.figures["monotonic"] == (1 if min(steps) > 0 else 0)
    # the ramp adds about 2 ps to every code
    assert run.figures["delay_code0_ps"] == pytest.approx(100, abs=3)

    # The stand-in's falling edge barely moves with the code, so rise figures read from falls would show.
    assert run.figures["step_max_fall_ps"] < run.figures["step_max_ps"] - 5


def test_phase_trim_with_a_code_that_never_rises_fails(tmp_path):
    # the ramp never reaches 2 V, so code 15 never rises
    params = trim_params(UNIFORM)
    params["trim_delay15"] = "2n"
    run = run_bench(tmp_path, "phase_trim.sp", "ramp_delay_trim.spice", params)
    assert run.returncode != 0
    assert "measurements failed" in run.log


# slicer_offset

def printed(run, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", run.log, re.MULTILINE)]


def test_slicer_offset_reads_both_common_modes(tmp_path):
    params = {"frontend_vcm_code0": 0.55, "frontend_vcm_code7": 0.85}
    run = run_bench(tmp_path, "slicer_offset.sp", "sampling_frontend.spice", params)
    assert_clean(run, "vcm_code7", "vcm_code0")
    assert run.figures["vcm_code7"] == pytest.approx(0.85, abs=1e-3)
    assert run.figures["vcm_code0"] == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("offset_code7, offset_code0", [(12e-3, -5e-3), (-4e-3, 9e-3), (8e-3, 8e-3)],
                         ids=["code7_larger", "code0_larger", "equal"])
def test_slicer_offset_reads_each_code(tmp_path, offset_code7, offset_code0):
    params = {"slicer_offset_code7": offset_code7, "slicer_offset_code0": offset_code0}
    run = run_bench(tmp_path, "slicer_offset.sp", "sampling_frontend.spice", params)
    assert_clean(run, "offset_code7_mv", "offset_code0_mv", "offset_mv")
    assert run.figures["offset_code7_mv"] == pytest.approx(abs(offset_code7) * 1e3, abs=1.0)
    assert run.figures["offset_code0_mv"] == pytest.approx(abs(offset_code0) * 1e3, abs=1.0)

    # every printed offset_mv is judged, so both codes must appear under that name
    offsets = printed(run, "offset_mv")
    assert len(offsets) == 2
    assert sorted(offsets) == pytest.approx(sorted([abs(offset_code7) * 1e3, abs(offset_code0) * 1e3]), abs=1.0)


def test_slicer_offset_beyond_the_ramp_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, "slicer_offset.sp", "sampling_frontend.spice", {"slicer_offset_code0": 60e-3})
    assert_no_figure(run, "offset_mv")


def test_slicer_offset_with_a_dead_slicer_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, "slicer_offset.sp", "sampling_frontend.spice", {"slicer_dead": 1})
    assert_no_figure(run, "offset_mv")


def swapped_outputs(folder):
    standin = (CASES / "sampling_frontend.spice").read_text()
    swapped = folder / "swapped_outputs_frontend.spice"
    swapped.write_text(standin.replace(".subckt kp_slicer inp inn clk outp outn vdd vss",
                                       ".subckt kp_slicer inp inn clk outn outp vdd vss"))
    return swapped


def test_slicer_offset_with_swapped_outputs_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, "slicer_offset.sp", swapped_outputs(tmp_path), {"slicer_offset_code7": 8e-3})
    assert_no_figure(run, "offset_mv")


# slicer_decision

@pytest.mark.parametrize("delay_up, delay_down", [(300e-12, 150e-12), (150e-12, 300e-12)],
                         ids=["up_slower", "down_slower"])
def test_slicer_decision_reads_each_sign(tmp_path, delay_up, delay_down):
    params = {"slicer_delay_up": delay_up, "slicer_delay_down": delay_down, "frontend_vcm_code0": 0.55}
    run = run_bench(tmp_path, "slicer_decision.sp", "sampling_frontend.spice", params)
    assert_clean(run, "decision_ps", "decision_up_ps", "decision_down_ps", "vcm")

    # the stand-in's output stage adds about 10 ps to its delay line
    assert run.figures["decision_up_ps"] == pytest.approx(delay_up * 1e12 + 10, abs=5)
    assert run.figures["decision_down_ps"] == pytest.approx(delay_down * 1e12 + 10, abs=5)
    assert run.figures["decision_ps"] == pytest.approx(max(delay_up, delay_down) * 1e12 + 10, abs=5)
    assert run.figures["vcm"] == pytest.approx(0.55, abs=1e-3)


@pytest.mark.parametrize("params", [{"slicer_dead": 1}, {"slicer_delay_up": 600e-12}, {"slicer_offset_code0": 15e-3}],
                         ids=["dead", "too_late", "offset_above_the_input"])
def test_slicer_decision_without_a_decision_fails(tmp_path, params):
    run = run_bench(tmp_path, "slicer_decision.sp", "sampling_frontend.spice", params)
    assert run.returncode != 0
    assert "decision_ps" not in run.figures


def test_slicer_decision_with_swapped_outputs_fails(tmp_path):
    run = run_bench(tmp_path, "slicer_decision.sp", swapped_outputs(tmp_path))
    assert run.returncode != 0
    assert "decision_ps" not in run.figures
