import json
from types import SimpleNamespace

import numpy as np
import pytest

from kaipra import decks, lane, model_bench


class StepEye:
    """An eye open between two phases, with a fixed rate inside and a coin toss outside."""

    def __init__(self, left, right, inside=1e-15, opening_ui=0.5):
        self.left, self.right, self.inside, self.opening_ui = left, right, inside, opening_ui

    def ber(self, phase):
        return self.inside if self.left <= phase <= self.right else 0.5


def flat_delays(step=6e-12, code_shift=0.0):
    return np.array([[300e-12 + trim * step + (7 - code) * code_shift for trim in range(16)] for code in range(8)])


def test_sampling_phases_add_the_bench_phase():
    phases = model_bench.sampling_phases(flat_delays(), sample_delay=500e-12)
    assert phases[7][0] == pytest.approx(800e-12)
    assert phases[7][15] - phases[7][0] == pytest.approx(90e-12)


def test_sampling_phases_need_every_code_and_the_mid_trim():
    with pytest.raises(ValueError):
        model_bench.sampling_phases(flat_delays()[:7])
    broken = flat_delays()
    broken[3][model_bench.MID_TRIM] = np.nan
    with pytest.raises(ValueError, match="codes \\[3\\]"):
        model_bench.sampling_phases(broken)
    broken = flat_delays()
    broken[3][4] = np.inf
    with pytest.raises(ValueError):
        model_bench.sampling_phases(broken)


def test_a_trim_without_a_clock_reads_as_errors():
    delays = flat_delays(step=10e-12)
    delays[7][14:] = np.nan
    phases = model_bench.sampling_phases(delays, sample_delay=0.0)
    assert np.isnan(phases[7][15]) and phases[7][13] == pytest.approx(430e-12)
    analyses = {code: StepEye(345e-12, 455e-12) for code in range(8)}
    table = model_bench.ber_table(analyses, phases, "tt", "test")
    top = table["codes"]["7"]["ber_even"]
    assert top[5:14] == [1e-15] * 9 and top[14:] == [0.5] * 2
    assert table["codes"]["6"]["ber_even"][14:] == [1e-15] * 2


def test_tracking_error_is_eye_shift_less_clock_shift():
    delays = flat_delays(code_shift=8e-12)
    centres = {code: 1.0e-9 + (7 - code) * 10e-12 for code in range(8)}
    errors = model_bench.tracking_errors(centres, delays)
    assert errors[7] == pytest.approx(0.0)
    assert errors[0] == pytest.approx(7 * 2e-12)
    # an eye that moves less than the clock gives the opposite sign
    centres = {code: 1.0e-9 + (7 - code) * 5e-12 for code in range(8)}
    assert model_bench.tracking_errors(centres, delays)[0] == pytest.approx(-7 * 3e-12)


def test_tracking_error_needs_every_code():
    with pytest.raises(ValueError):
        model_bench.tracking_errors({code: 0.0 for code in range(7)}, flat_delays())


def test_ber_table_reads_each_trim_at_its_phase():
    phases = model_bench.sampling_phases(flat_delays(step=10e-12), sample_delay=0.0)
    # open from trim 5 (350 ps) to trim 12 (420 ps) at code 7; code 2's slicer makes no decision
    analyses = {code: StepEye(345e-12, 425e-12) for code in range(8)}
    analyses[2] = None
    table = model_bench.ber_table(analyses, phases, "tt", "test")
    top = table["codes"]["7"]["ber_even"]
    assert top[:5] == [0.5] * 5 and top[5:13] == [1e-15] * 8 and top[13:] == [0.5] * 3
    assert table["codes"]["7"]["ber_odd"] == top
    assert table["codes"]["2"]["ber_even"] == [0.5] * 16 and table["codes"]["2"]["opening_ui"] == 0.0
    assert json.loads(json.dumps(table)) == table


def test_ber_table_refuses_a_rate_above_one():
    class Broken(StepEye):
        def ber(self, phase):
            return float("nan")
    phases = model_bench.sampling_phases(flat_delays(), sample_delay=0.0)
    with pytest.raises(ValueError):
        model_bench.ber_table({code: Broken(0, 1) for code in range(8)}, phases, "tt", "test")


def test_training_without_its_figures_fails(tmp_path, monkeypatch):
    def fake_run(*args, **kwargs):
        return SimpleNamespace(returncode=0, stdout="train_done = 1\ntrained_code = 5\n", stderr="")
    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError, match="train_cycles"):
        model_bench.run_training(tmp_path / "table.json", tmp_path / "rtl", tmp_path / "trace.csv")


def test_training_in_done_keeps_its_time():
    figures = {"train_done": 1.0, "trained_code": 4.0, "train_ui": 7200.0}
    assert model_bench.checked_training(figures) is figures


@pytest.mark.parametrize("cause, reason", [(1.0, "no lock"), (2.0, "no eye"), (3.0, "time-out")])
def test_training_in_fail_names_its_cause_and_has_no_time_to_done(cause, reason):
    failed = model_bench.checked_training({"train_done": 0.0, "train_fail_cause": cause, "trained_code": 7.0,
                                           "train_ui": 7200.0})
    assert failed["fail_reason"] == reason
    assert "train_ui" not in failed
    assert failed["trained_code"] == 7.0


@pytest.mark.parametrize("figures", [
    {"train_done": 0.0, "train_fail_cause": 0.0, "train_ui": 1.0},   # fail without a cause
    {"train_done": 0.0, "train_ui": 1.0},                            # cause not printed
    {"train_done": 2.0, "train_fail_cause": 1.0, "train_ui": 1.0},   # garbled done
])
def test_garbled_training_end_fails(figures):
    with pytest.raises(RuntimeError):
        model_bench.checked_training(figures)


def test_training_that_ends_in_fail_is_reported_at_the_fall_back_code(tmp_path, monkeypatch):
    printed = "\n".join(f"{name} = {value}" for name, value in (
        ("train_done", 0), ("train_fail_cause", 1), ("trained_code", 7), ("trained_trim_even", 8),
        ("trained_trim_odd", 8), ("top_trim_even", 8), ("top_trim_odd", 8), ("train_cycles", 900),
        ("train_ui", 7200)))

    def fake_run(*args, **kwargs):
        return SimpleNamespace(returncode=0, stdout=printed, stderr="")
    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    figures = model_bench.run_training(tmp_path / "table.json", tmp_path / "rtl", tmp_path / "trace.csv")
    assert figures["trained_code"] == 7 and figures["fail_reason"] == "no lock"
    assert "train_ui" not in figures


def test_training_that_exits_badly_fails(tmp_path, monkeypatch):
    def fake_run(*args, **kwargs):
        return SimpleNamespace(returncode=1, stdout="", stderr="TRAIN_CYCLES disagrees")
    monkeypatch.setattr(model_bench.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError):
        model_bench.run_training(tmp_path / "table.json", tmp_path / "rtl", tmp_path / "trace.csv")


# energy per bit of the lane

def supply_waves(frontend_amps, sampling_amps):
    time = np.linspace(0, 100e-9, 2001)
    return {"time": time, "i(vfrontend)": np.full_like(time, -frontend_amps),
            "i(vslice)": np.full_like(time, -sampling_amps)}


@pytest.mark.parametrize("frontend, sampling", [(1e-3, 2e-3), (2e-3, 1e-3)])
def test_energy_per_bit_of_each_supply(frontend, sampling):
    shares = lane.energy_per_bit(supply_waves(frontend, sampling), 1.8, 10e-9, 90e-9)
    assert shares["frontend"] == pytest.approx(1.8 * frontend * decks.UI, rel=1e-6)
    assert shares["sampling"] == pytest.approx(1.8 * sampling * decks.UI, rel=1e-6)


def test_energy_needs_current_drawn_and_a_window():
    with pytest.raises(ValueError):
        lane.energy_per_bit(supply_waves(1e-3, 0.0), 1.8, 10e-9, 90e-9)
    with pytest.raises(ValueError):
        lane.energy_per_bit(supply_waves(1e-3, 1e-3), 1.8, 90e-9, 10e-9)
    waves = supply_waves(1e-3, 1e-3)
    del waves["i(vslice)"]
    with pytest.raises(ValueError):
        lane.energy_per_bit(waves, 1.8, 10e-9, 90e-9)


# phase window and sensitivity

class Margins:
    """An eye open at 1e-12 from left to right."""

    def __init__(self, left, right):
        self.left, self.right = left, right

    def margins(self, phase):
        if self.left is None:
            return None, None
        return phase - self.left, self.right - phase


@pytest.mark.parametrize("phase, early, late", [(230e-12, 30e-12, 90e-12), (290e-12, 90e-12, 30e-12)])
def test_phase_window_keeps_half_the_row_on_each_side(phase, early, late):
    window = model_bench.phase_window(Margins(100e-12, 420e-12), phase, ui=500e-12, opening_ui=0.40)
    assert window == pytest.approx((early, late), abs=1e-15)


def test_phase_window_is_negative_past_an_edge_and_absent_when_closed():
    early, late = model_bench.phase_window(Margins(100e-12, 420e-12), 150e-12, ui=500e-12, opening_ui=0.40)
    assert early == pytest.approx(-50e-12) and late == pytest.approx(170e-12)
    with pytest.raises(ValueError, match="closed"):
        model_bench.phase_window(Margins(None, None), 150e-12)


def threshold_eye(least):
    """analyse() stand-in: the eye is open when the pulse peak reaches `least` volts."""
    return lambda time, volts: SimpleNamespace(is_open=float(np.max(volts)) >= least)


def test_sensitivity_scales_optical_power_not_decibels_of_voltage():
    time = np.linspace(0, 1e-9, 11)
    pulse = np.where(time == 0.5e-9, 1.0, 0.0)
    assert model_bench.sensitivity(time, pulse, threshold_eye(0.1)) == pytest.approx(-20.0, abs=0.02)
    assert model_bench.sensitivity(time, 2 * pulse, threshold_eye(0.1)) == pytest.approx(-23.01, abs=0.02)


def test_sensitivity_of_a_closed_eye_is_absent_and_a_noiseless_eye_fails():
    time = np.linspace(0, 1e-9, 11)
    pulse = np.where(time == 0.5e-9, 1.0, 0.0)
    assert np.isnan(model_bench.sensitivity(time, pulse, threshold_eye(2.0)))
    with pytest.raises(ValueError, match="still open"):
        model_bench.sensitivity(time, pulse, threshold_eye(1e-6))


def test_sensitivity_through_the_model_closes_where_half_the_pulse_meets_the_offset():
    # A raised-cosine pulse one UI either side of its peak has no ISI at the centre, so with no noise or jitter
    # the eye closes where half its 0.2 V peak meets the 25 mV offset, at a quarter of the signal (-16.02 dBm).
    from model import pda

    ui = 500e-12
    time = np.arange(-20 * ui, 40 * ui, 2e-12)
    pulse = np.where(np.abs(time - ui) < ui, 0.2 * np.cos(np.pi * (time - ui) / (2 * ui)) ** 2, 0.0)

    def analyse(time, volts):
        return pda.analyse(time, volts, ui, noise_v=0.0, offset_v=25e-3, sensitivity_v=0.0, rj_s=0.0)

    assert model_bench.sensitivity(time, pulse, analyse) == pytest.approx(-10 + 10 * np.log10(0.25), abs=0.02)
