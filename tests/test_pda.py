import importlib.util
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from model.pda import analyse, cursors, prbs7_eye, q_factor, wander, worst_case_eye

UI = 500e-12
STEP = 1e-12
TIME = np.arange(-4 * UI, 40 * UI, STEP)
Q12 = 7.034484

BATHTUB = Path(__file__).resolve().parents[1] / "doc" / "plots" / "bathtub.py"


def rectangle(height=0.1, levels=None):
    """Bits of constant height, one UI each, starting at t = 0."""
    levels = levels or [height]
    pulse = np.zeros_like(TIME)
    for bit, level in enumerate(levels):
        pulse[(TIME >= bit * UI - STEP / 2) & (TIME < (bit + 1) * UI - STEP / 2)] = level
    return pulse


def triangle(peak_time, height=0.2):
    """Rises from 0 at t = 0 to height at peak_time and falls back to 0 at t = UI."""
    return height * np.interp(TIME, [0.0, peak_time, UI], [0.0, 1.0, 0.0], left=0.0, right=0.0)


def high_pass(height, tau):
    """One bit of height through a first-order high-pass of time constant tau."""
    decay = np.exp(-np.clip(TIME, 0, None) / tau)
    after = height * (decay - np.exp(-np.clip(TIME - UI, 0, None) / tau))
    return np.where(TIME < 0, 0.0, np.where(TIME < UI - STEP / 2, height * decay, after))


# known eyes

def test_q_of_1e12():
    assert q_factor(1e-12) == pytest.approx(Q12, abs=1e-5)
    assert special.ndtr(-q_factor(1e-15)) == pytest.approx(1e-15, rel=1e-9)


def test_rectangle_has_no_isi_and_loses_only_jitter():
    pulse = rectangle(0.1)
    offsets, values = cursors(TIME, pulse, UI / 2, UI)
    assert list(offsets) == list(range(-2, 14))
    assert values == pytest.approx([0.0, 0.0, 0.1] + [0.0] * 13)

    result = analyse(TIME, pulse, UI, noise_v=1e-4, offset_v=0.0, sensitivity_v=0.0)
    closure_ps = 2 * Q12 * 3.0
    assert result.eye_v.max() == pytest.approx(0.1)
    assert (1 - result.opening_ui) * UI * 1e12 == pytest.approx(closure_ps, abs=0.5)
    assert result.centre_s == pytest.approx(UI / 2 - STEP / 2, abs=0.5e-12)

    timing = result.timing()
    assert timing.isi_ui == pytest.approx(0.0, abs=0.005)
    assert timing.random_jitter_ui * UI * 1e12 == pytest.approx(closure_ps, rel=1e-6)
    assert timing.opening_ui == pytest.approx(result.opening_ui, abs=0.002)

    wider = analyse(TIME, pulse, UI, noise_v=1e-4, offset_v=0.0, sensitivity_v=0.0, rj_s=6e-12)
    assert (1 - wider.opening_ui) * UI * 1e12 == pytest.approx(2 * closure_ps, abs=0.5)


@pytest.mark.parametrize("levels", [[0.1, 0.02, -0.02], [0.1, -0.02, 0.02]])
def test_post_cursors_of_20_percent_leave_60_percent(levels):
    pulse = rectangle(levels=levels)
    assert worst_case_eye(TIME, pulse, UI / 2, UI) == pytest.approx(0.06)

    result = analyse(TIME, pulse, UI, noise_v=1e-4, offset_v=0.0, sensitivity_v=0.0)
    budget = result.vertical(UI / 2)
    assert budget.signal_v == pytest.approx(0.05)
    assert budget.isi_v == pytest.approx(0.02)
    assert budget.margin_v == pytest.approx(0.03 - Q12 * 1e-4, rel=1e-5)

    # PRBS7 holds every 3-bit pattern, so its eye meets the worst case.
    assert prbs7_eye(TIME, pulse, UI, [UI / 2]).height == pytest.approx(0.06)


def test_high_pass_window_and_tail():
    height, tau, phase = 0.1, 10 * UI, UI / 2
    pulse = high_pass(height, tau)
    main = height * np.exp(-phase / tau)
    ratio = np.exp(-UI / tau)

    # Post-cursor k is -main (1 - r) r^(k-1), so the window's 13 sum to main (1 - r^13).
    offsets, values = cursors(TIME, pulse, phase, UI)
    assert values[offsets == 0][0] == pytest.approx(main, rel=1e-6)
    assert np.sum(np.abs(values[offsets > 0])) == pytest.approx(main * (1 - ratio**13), rel=1e-6)
    assert worst_case_eye(TIME, pulse, phase, UI) == pytest.approx(main * ratio**13, rel=1e-5)

    # cursors 14 to 31, each bit counting half
    assert wander(TIME, pulse, phase, UI) == pytest.approx(main * (ratio**13 - ratio**31) / 2, rel=1e-5)
    assert wander(TIME, pulse, phase, UI, run_bits=14) == 0.0

    # A window one longer takes cursor 14 from the tail.
    longer = worst_case_eye(TIME, pulse, phase, UI, window_ui=17)
    assert longer == pytest.approx(main * ratio**14, rel=1e-5)

    result = analyse(TIME, pulse, UI, noise_v=1e-4, offset_v=0.0, sensitivity_v=0.0)
    budget = result.vertical(phase)
    assert budget.wander_v == pytest.approx(wander(TIME, pulse, phase, UI), rel=1e-9)
    assert analyse(TIME, pulse, UI, 1e-4, 0.0, 0.0, wander_v=0.004).vertical(phase).wander_v == 0.004


@pytest.mark.parametrize("distance, sigma", [(0.035, 0.005), (0.035, 0.035 / 7.94), (0.035, 0.035 / 12)])
def test_noise_only_rate_is_q(distance, sigma):
    pulse = rectangle(0.1)
    result = analyse(TIME, pulse, UI, noise_v=sigma, offset_v=-0.01, sensitivity_v=0.005, rj_s=0.0)
    expected = special.ndtr(-distance / sigma)
    assert expected > 1e-40
    assert result.ber(UI / 2) == pytest.approx(expected, rel=1e-9)

    # Jitter never reaches the flat top's ends from its centre.
    jittered = analyse(TIME, pulse, UI, noise_v=sigma, offset_v=0.01, sensitivity_v=0.005)
    assert jittered.ber(UI / 2) == pytest.approx(expected, rel=1e-9)


def test_closed_eye_rate_is_one_half():
    result = analyse(TIME, rectangle(0.1), UI, noise_v=1e-3, offset_v=0.0, sensitivity_v=0.0)
    assert result.ber(1.5 * UI) == 0.5
    assert result.ber(-0.5 * UI) == 0.5
    assert np.all(result.error_rate <= 0.5)


@pytest.mark.parametrize("rise", [150e-12, 350e-12])
def test_triangle_edges_both_orders(rise):
    height, offset, sigma = 0.2, 0.01, 0.002
    fall = UI - rise

    # Without jitter the edges sit where p/2 = offset + Q sigma.
    level = 2 * (offset + Q12 * sigma) / height
    result = analyse(TIME, triangle(rise, height), UI, noise_v=sigma, offset_v=offset, sensitivity_v=0.0,
                     rj_s=0.0)
    assert result.left_s == pytest.approx(level * rise, abs=0.02e-12)
    assert result.right_s == pytest.approx(UI - level * fall, abs=0.02e-12)

    # With jitter each edge moves in from p/2 = offset by Q sqrt(rj^2 + (sigma/slope)^2).
    jittered = analyse(TIME, triangle(rise, height), UI, noise_v=sigma, offset_v=offset, sensitivity_v=0.0)
    start = 2 * offset / height
    left_shift = Q12 * np.hypot(3e-12, sigma * 2 * rise / height)
    right_shift = Q12 * np.hypot(3e-12, sigma * 2 * fall / height)
    assert jittered.left_s == pytest.approx(start * rise + left_shift, abs=0.05e-12)
    assert jittered.right_s == pytest.approx(UI - start * fall - right_shift, abs=0.05e-12)
    assert jittered.timing().opening_ui == pytest.approx(jittered.opening_ui, abs=0.001)


@pytest.mark.parametrize("widths", [(100e-12, 200e-12), (200e-12, 100e-12)])
def test_widest_opening_is_chosen(widths):
    first, second = widths
    gap = 50e-12
    corners = [0.0, 1e-12, first - 1e-12, first, first + gap, first + gap + 1e-12,
               first + gap + second - 1e-12, first + gap + second]
    pulse = np.interp(TIME, corners, [0, 0.1, 0.1, 0, 0, 0.1, 0.1, 0], left=0.0, right=0.0)
    result = analyse(TIME, pulse, UI, noise_v=1e-3, offset_v=0.0, sensitivity_v=0.0)
    assert result.opening_ui * UI == pytest.approx(max(widths) - 2 * Q12 * 3e-12, abs=2e-12)
    wide_start = 0.0 if first > second else first + gap
    assert result.centre_s == pytest.approx(wide_start + max(widths) / 2, abs=1e-12)


def test_prbs7_eye_of_rectangle_is_its_height():
    eye = prbs7_eye(TIME, rectangle(0.1), UI, [0.1 * UI, UI / 2, 0.9 * UI, 1.5 * UI])
    assert eye.heights == pytest.approx([0.1, 0.1, 0.1, -0.1])
    assert eye.height == pytest.approx(0.1)
    assert eye.phase in (0.1 * UI, UI / 2, 0.9 * UI)

    # A record longer than the period folds its far cursors onto the near ones.
    time = np.arange(-UI, 130 * UI, 2 * STEP)
    echo = 0.1 * ((time >= 0) & (time < UI)) + 0.05 * ((time >= 127 * UI) & (time < 128 * UI))
    assert prbs7_eye(time, echo, UI, [UI / 2]).height == pytest.approx(0.15)


def test_margins_inside_and_outside():
    result = analyse(TIME, triangle(150e-12), UI, noise_v=0.002, offset_v=0.01, sensitivity_v=0.0)
    left, right = result.left_s, result.right_s
    inside = result.margins(200e-12)
    assert inside == pytest.approx((200e-12 - left, right - 200e-12))
    assert inside[0] > 0 and inside[1] > 0
    assert sum(inside) == pytest.approx(result.opening_ui * UI)
    early, late = result.margins(left - 10e-12), result.margins(right + 10e-12)
    assert early[0] == pytest.approx(-10e-12) and early[1] > 0
    assert late[1] == pytest.approx(-10e-12) and late[0] > 0
    assert result.ber(200e-12) < 1e-12 < result.ber(left - 1e-12)


def test_closed_eye_is_a_result():
    result = analyse(TIME, rectangle(0.1), UI, noise_v=1e-3, offset_v=0.06, sensitivity_v=0.0)
    assert result.opening_ui == 0.0
    assert result.left_s is None and result.right_s is None and result.centre_s is None
    assert result.margins(UI / 2) == (None, None)
    assert result.timing().opening_ui == 0.0
    assert result.vertical(UI / 2).margin_v == pytest.approx(0.05 - 0.06 - Q12 * 1e-3, rel=1e-5)


# garbled inputs

@pytest.mark.parametrize("case", ["unsorted", "nan", "lengths", "short", "negative", "late start"])
def test_garbled_pulse_raises(case):
    time, pulse = TIME.copy(), rectangle(0.1)
    if case == "unsorted":
        time[10], time[11] = time[11], time[10]
    elif case == "nan":
        pulse[100] = np.nan
    elif case == "lengths":
        pulse = pulse[:-1]
    elif case == "short":
        keep = time < 10 * UI
        time, pulse = time[keep], pulse[keep]
    elif case == "negative":
        pulse = -pulse
    elif case == "late start":
        keep = time > 0.2 * UI
        time, pulse = time[keep], pulse[keep]
    with pytest.raises(ValueError):
        cursors(time, pulse, UI / 2, UI)
    with pytest.raises(ValueError):
        analyse(time, pulse, UI, noise_v=1e-3, offset_v=0.0, sensitivity_v=0.0)
    if case not in ("short", "late start"):
        with pytest.raises(ValueError):
            prbs7_eye(time, pulse, UI, [UI / 2])


@pytest.mark.parametrize("settings", [
    {"ui": 0.0}, {"ui": -UI}, {"noise_v": float("nan")}, {"noise_v": -1e-3}, {"sensitivity_v": -1e-3},
    {"target_ber": 0.0}, {"target_ber": 0.5}, {"rj_s": -1e-12}, {"wander_v": -0.01},
    {"phases": [UI / 2, UI / 4, UI]}, {"phases": [UI / 2]}, {"window_ui": 2, "pre_cursors": 2},
    {"window_ui": 16.5},
])
def test_bad_settings_raise(settings):
    arguments = {"ui": UI, "noise_v": 1e-3, "offset_v": 0.0, "sensitivity_v": 0.0} | settings
    with pytest.raises(ValueError):
        analyse(TIME, rectangle(0.1), **arguments)


def test_run_beyond_record_raises():
    with pytest.raises(ValueError):
        wander(TIME, rectangle(0.1), UI / 2, UI, run_bits=60)
    with pytest.raises(ValueError):
        analyse(TIME, rectangle(0.1), UI, 1e-3, 0.0, 0.0, run_bits=60)
    analyse(TIME, rectangle(0.1), UI, 1e-3, 0.0, 0.0, wander_v=0.0, run_bits=60)


def test_sweep_that_ends_inside_the_eye_raises():
    with pytest.raises(ValueError):
        analyse(TIME, rectangle(0.1), UI, 1e-3, 0.0, 0.0, phases=np.linspace(0.1 * UI, 0.9 * UI, 50))


# bathtub plot

def bathtub_module():
    spec = importlib.util.spec_from_file_location("bathtub", BATHTUB)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bathtub_plot(tmp_path):
    result = analyse(TIME, triangle(150e-12), UI, noise_v=0.002, offset_v=0.01, sensitivity_v=0.0)
    source = tmp_path / "bathtub.npz"
    record = {"phase_s": result.phases, "ber": result.error_rate, "ui": UI,
              "sample_phase_s": [200e-12, 260e-12], "code": 7, "corner": "tt"}
    np.savez(source, **record)
    bathtub = bathtub_module()
    bathtub.main(source, tmp_path / "bathtub.png")
    assert (tmp_path / "bathtub.png").stat().st_size > 5000

    del record["sample_phase_s"]
    np.savez(source, **record)
    with pytest.raises(ValueError):
        bathtub.main(source, tmp_path / "broken.png")
