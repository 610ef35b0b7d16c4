import numpy as np
import pytest

from kaipra.eye import eye_height

UI = 500e-12


def _waveform(bits, high=0.15, low=-0.10, rise=100e-12, levels=None):
    """Trapezoid NRZ with known levels: flat for UI - rise around each centre."""
    levels = levels or [high if bit else low for bit in bits]
    times, volts = [0.0], [levels[0]]
    for n, level in enumerate(levels):
        times += [n * UI + rise, (n + 1) * UI]
        volts += [level, level]
    return np.array(times), np.array(volts)


def test_known_height_and_phase_window():
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    times, volts = _waveform(bits)
    centres = np.arange(len(bits)) * UI + UI / 2
    eye = eye_height(times, volts, centres, bits, [-200e-12, 0.0, 200e-12])
    assert eye.height == pytest.approx(0.25)
    assert eye.heights[0] < 0.2 and eye.phase == pytest.approx(0.0)


def test_worst_one_and_worst_zero_both_orders():
    bits = [0, 1, 1, 0, 1, 0]
    centres = np.arange(len(bits)) * UI + UI / 2
    for weak_one in ([0.05, 0.12], [0.12, 0.05]):
        levels = [-0.10, weak_one[0], 0.15, -0.10, weak_one[1], -0.10]
        times, volts = _waveform(bits, levels=levels)
        assert eye_height(times, volts, centres, bits, [0.0]).height == pytest.approx(0.05 + 0.10)
    for strong_zero in ([0.02, -0.05], [-0.05, 0.02]):
        levels = [strong_zero[0], 0.15, 0.15, strong_zero[1], 0.15, -0.10]
        times, volts = _waveform(bits, levels=levels)
        assert eye_height(times, volts, centres, bits, [0.0]).height == pytest.approx(0.15 - 0.02)


def test_swapped_polarity_gives_a_closed_eye():
    bits = [0, 1, 1, 0, 1, 0]
    times, volts = _waveform(bits)
    centres = np.arange(len(bits)) * UI + UI / 2
    assert eye_height(times, -volts, centres, bits, [0.0]).height < 0


@pytest.mark.parametrize("bits", [[1, 1, 1], [0, 2, 1]])
def test_bits_must_be_both_values(bits):
    times, volts = _waveform([0, 1, 0])
    with pytest.raises(ValueError):
        eye_height(times, volts, np.arange(3) * UI + UI / 2, bits, [0.0])


def test_instant_outside_waveform_fails():
    bits = [0, 1, 0]
    times, volts = _waveform(bits)
    with pytest.raises(ValueError):
        eye_height(times, volts, np.arange(3) * UI + UI / 2, bits, [UI])
