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

@pytest.mark.parametrize("offset", [8e-3, -8e-3, 20e-3])
def test_slicer_offset_reads_magnitude(tmp_path, offset):
    run = run_bench(tmp_path, "slicer_offset.sp", "sampling_slicer.spice", {"slicer_offset": offset})
    assert_clean(run, "offset_mv")
    assert run.figures["offset_mv"] == pytest.approx(abs(offset) * 1e3, abs=1.0)


def test_slicer_offset_beyond_the_ramp_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, "slicer_offset.sp", "sampling_slicer.spice", {"slicer_offset": 60e-3})
    assert_no_figure(run, "offset_mv")


def test_slicer_offset_with_swapped_outputs_gives_no_figure(tmp_path):
    standin = (CASES / "sampling_slicer.spice").read_text()
    swapped = tmp_path / "swapped_slicer.spice"
    swapped.write_text(standin.replace(".subckt kp_slicer inp inn clk outp outn vdd vss",
                                       ".subckt kp_slicer inp inn clk outn outp vdd vss"))
    run = run_bench(tmp_path, "slicer_offset.sp", swapped, {"slicer_offset": 8e-3})
    assert_no_figure(run, "offset_mv")
