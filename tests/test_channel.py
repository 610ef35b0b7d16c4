import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model.channel import CHANNEL, I_AVG, I_PP, OpticalPath, drive_from_photocurrent, read_wrdata

BENCH = Path(__file__).resolve().parents[1] / "benches" / "optical_path.spice"

UNIT_INTERVAL = 500e-12
TIME_STEP = 1e-12
EDGE = 20e-12
BIT_START = 1e-9
CURSORS = np.arange(-2, 6)

# Largest gap allowed between bench and model at any cursor, as a fraction of a
# unit bit. The Bessel fibre alone leaves 0.16%.
CURSOR_TOLERANCE = 0.005

PULSE_DECK = f"""optical path pulse and loss
.include {BENCH}
Vdata source 0 dc 0 ac 1 PWL(0 0 {BIT_START} 0 {BIT_START + EDGE} 1 {BIT_START + UNIT_INTERVAL} 1 {BIT_START + UNIT_INTERVAL + EDGE} 0)
Rsource source data 50
Xpath data pd 0 optical_path
Vpd pd 0 0
.control
set num_threads=1
tran 1p 8n 0 1p
wrdata pulse.txt i(Vpd)
ac dec 200 10meg 5g
wrdata loss.txt mag(i(Vpd))
dc Vdata 0 1 0.5
wrdata levels.txt i(Vpd)
.endc
.end
"""


def run_ngspice(folder, deck):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (folder / "deck.sp").write_text(deck)
    return subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=60)


@pytest.fixture(scope="module")
def spice(tmp_path_factory):
    folder = tmp_path_factory.mktemp("optical_path")
    result = run_ngspice(folder, PULSE_DECK)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def model_cursors(path=CHANNEL, realised=False):
    t, pulse = path.pulse_response(UNIT_INTERVAL, TIME_STEP, realised=realised, edge_time=EDGE)
    peak_time = t[np.argmax(pulse)]
    times = peak_time + CURSORS * UNIT_INTERVAL
    return times, np.interp(times, t, pulse)


def spice_cursors(folder, times, scale=1.0, shift=0.0):
    t, current = read_wrdata(folder / "pulse.txt")
    drive = scale * drive_from_photocurrent(current)
    # The bench's fibre is a causal Bessel filter, so its pulse comes later by that
    # filter's delay. We align on that known delay, never on a search.
    delay = BIT_START + CHANNEL.fibre_bessel_delay_s + shift
    return np.interp(times + delay, t, drive)


def worst_cursor_error(folder, scale=1.0, shift=0.0):
    times, model = model_cursors()
    return np.max(np.abs(spice_cursors(folder, times, scale, shift) - model))


# bandwidth and gain

def test_model_3db_at_1ghz():
    assert CHANNEL.bandwidth_hz() == pytest.approx(1e9, rel=0.03)
    assert CHANNEL.bandwidth_hz(realised=True) == pytest.approx(1e9, rel=0.03)
    assert CHANNEL.magnitude_db(1e9) == pytest.approx(-3.01, abs=0.1)


def test_spice_3db_at_1ghz(spice):
    f, current = read_wrdata(spice / "loss.txt")
    loss_db = -20 * np.log10(current / I_PP)
    crossing = np.argmax(loss_db > 10 * np.log10(2))
    assert crossing > 0
    f3 = np.exp(np.interp(10 * np.log10(2), loss_db[crossing - 1:crossing + 1], np.log(f[crossing - 1:crossing + 1])))
    assert f3 == pytest.approx(1e9, rel=0.03)
    assert f3 == pytest.approx(CHANNEL.bandwidth_hz(realised=True), rel=0.002)


def test_dc_gain_is_one():
    assert CHANNEL.transfer(0.0) == pytest.approx(1.0)
    assert CHANNEL.transfer(0.0, realised=True) == pytest.approx(1.0)
    _, pulse = CHANNEL.pulse_response(UNIT_INTERVAL, TIME_STEP)
    per_phase = pulse.reshape(-1, int(round(UNIT_INTERVAL / TIME_STEP))).sum(axis=0)
    assert np.allclose(per_phase, 1.0, atol=1e-9)


def test_spice_levels(spice):
    drive, current = read_wrdata(spice / "levels.txt")
    assert drive == pytest.approx([0.0, 0.5, 1.0])
    assert current == pytest.approx([I_AVG - I_PP / 2, I_AVG, I_AVG + I_PP / 2], rel=1e-9)


# pulse response

def test_spice_pulse_matches_model(spice):
    assert worst_cursor_error(spice) < CURSOR_TOLERANCE


def test_spice_realises_bessel_fibre(spice):
    times, realised = model_cursors(realised=True)
    assert np.max(np.abs(spice_cursors(spice, times) - realised)) < 1e-4


@pytest.mark.parametrize("scale, shift", [(2.0, 0.0), (0.5, 0.0), (1.0, UNIT_INTERVAL), (1.0, -UNIT_INTERVAL)])
def test_comparison_catches_gain_and_shift(spice, scale, shift):
    assert worst_cursor_error(spice, scale, shift) > 10 * CURSOR_TOLERANCE


def test_bessel_fibre_close_to_gaussian():
    _, gaussian = CHANNEL.pulse_response(UNIT_INTERVAL, TIME_STEP)
    _, realised = CHANNEL.pulse_response(UNIT_INTERVAL, TIME_STEP, realised=True)
    assert np.max(np.abs(realised - gaussian)) < CURSOR_TOLERANCE / 2
    f = np.linspace(0, 2e9, 201)
    assert np.allclose(CHANNEL.magnitude_db(f, realised=True), CHANNEL.magnitude_db(f), atol=0.1)


def test_parts_share_the_loss():
    assert -CHANNEL.magnitude_db(1e9) == pytest.approx(
        -20 * np.log10(abs(CHANNEL.vcsel(1e9) * CHANNEL.fibre(1e9) * CHANNEL.photodiode(1e9))))
    for part in (CHANNEL.vcsel, CHANNEL.fibre, CHANNEL.photodiode):
        assert 0.5 < abs(part(1e9)) < 1.0
    narrow = OpticalPath(fibre_length_m=100.0)
    assert narrow.bandwidth_hz() < CHANNEL.bandwidth_hz()


# bad inputs

@pytest.mark.parametrize("unit_interval, time_step", [
    (-500e-12, 1e-12), (0.0, 1e-12), (float("nan"), 1e-12), (500e-12, float("nan")),
    (500e-12, -1e-12), (500e-12, 3e-12), (500e-12, 200e-12),
])
def test_bad_timing_raises(unit_interval, time_step):
    with pytest.raises(ValueError):
        CHANNEL.pulse_response(unit_interval, time_step)


def test_bad_edge_and_frequency_raise():
    with pytest.raises(ValueError):
        CHANNEL.pulse_response(UNIT_INTERVAL, TIME_STEP, edge_time=UNIT_INTERVAL)
    with pytest.raises(ValueError):
        CHANNEL.transfer([1e9, float("nan")])
    with pytest.raises(ValueError):
        drive_from_photocurrent([1e-6], i_pp=0.0)


def test_missing_spice_output_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "pulse.txt")


@pytest.mark.parametrize("text", ["", "0 1e-6\n", "0 1e-6\n1e-12 nan\n", "0 1e-6\n1e-12 x\n", "0 1e-6\n0 2e-6\n"])
def test_garbled_spice_output_raises(tmp_path, text):
    (tmp_path / "pulse.txt").write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "pulse.txt")


def test_failed_deck_leaves_no_output(tmp_path):
    broken = PULSE_DECK.replace("Xpath data pd 0 optical_path", "Xpath data pd 0 no_such_path")
    assert run_ngspice(tmp_path, broken).returncode != 0
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "pulse.txt")
