import numpy as np
import pytest

from kaipra import decks, lane
from kaipra.prbs import prbs7

VDD = 1.8


def _square(time, period, delay, high=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where((phase >= 0) & (phase < high) & (time >= delay), VDD, 0.0)


def test_pwl_edges_follow_the_bits():
    text = decks.pwl([1, 1, 0], 0.0, 1.0).split()
    points = [(float(text[k].rstrip("p")), float(text[k + 1])) for k in range(0, len(text), 2)]
    start = round(decks.DATA_START * 1e12, 1)
    assert points[0] == (0.0, 0.5) and points[1] == (start, 0.5)
    assert (start + 40, 1.0) in points
    assert (start + 1000, 1.0) in points and (start + 1040, 0.0) in points
    assert not any(volts == 0.0 and time < start + 1000 for time, volts in points)


def test_received_bits_in_time_order():
    sent = prbs7(8 * 6, seed=0x35)
    time = np.arange(0, 30e-9, 5e-12)
    clock = _square(time, 4e-9, lane.FIRST_WORD_AFTER - 14e-9 + 0.5e-9)
    waves = {"time": time, "v(phase_even2)": clock}
    edges = np.arange(lane.FIRST_WORD_AFTER - 14e-9 + 0.5e-9, 30e-9, 4e-9)
    late = edges[edges > lane.FIRST_WORD_AFTER]
    for bank, first in (("even", 0), ("odd", 1)):
        for bit in range(4):
            volts = np.zeros_like(time)
            for word, edge in enumerate(late):
                value = sent[(8 * word + 2 * bit + first) % len(sent)]
                volts[(time > edge - 2e-9) & (time <= edge + 2e-9)] = VDD * value
            waves[f"v(data_{bank}{bit})"] = volts
    received = lane.received_bits(waves, VDD)
    assert received == sent[:len(received)]
    assert len(received) == 8 * len(late)


def test_trim_delays_per_bank_and_unequal():
    time = np.arange(0, 30e-9, 2e-12)
    start = decks.DATA_START + decks.SAMPLE_DELAY
    waves = {"time": time,
             "v(xslice.clk_even)": _square(time, 1e-9, start + 330e-12 - 1e-9),
             "v(xslice.clk_odd)": _square(time, 1e-9, start + decks.UI + 180e-12 - 1e-9)}
    even, odd = lane.trim_delays(waves, VDD)
    assert even == pytest.approx(330e-12, abs=3e-12)
    assert odd == pytest.approx(180e-12, abs=3e-12)
    waves["v(xslice.clk_even)"], waves["v(xslice.clk_odd)"] = (
        _square(time, 1e-9, start + 180e-12 - 1e-9), _square(time, 1e-9, start + decks.UI + 330e-12 - 1e-9))
    even, odd = lane.trim_delays(waves, VDD)
    assert (even, odd) == (pytest.approx(180e-12, abs=3e-12), pytest.approx(330e-12, abs=3e-12))


def test_trim_delays_past_half_a_period():
    time = np.arange(0, 30e-9, 2e-12)
    start = decks.DATA_START + decks.SAMPLE_DELAY
    waves = {"time": time,
             "v(xslice.clk_even)": _square(time, 1e-9, start + 720e-12 - 1e-9),
             "v(xslice.clk_odd)": _square(time, 1e-9, start + decks.UI + 260e-12 - 1e-9)}
    even, odd = lane.trim_delays(waves, VDD)
    assert even == pytest.approx(720e-12, abs=3e-12)
    assert odd == pytest.approx(260e-12, abs=3e-12)


def test_trim_delays_need_a_running_clock():
    time = np.arange(0, 30e-9, 2e-12)
    waves = {"time": time, "v(xslice.clk_even)": np.zeros_like(time), "v(xslice.clk_odd)": np.zeros_like(time)}
    with pytest.raises(RuntimeError):
        lane.trim_delays(waves, VDD)


def test_deck_carries_codes_and_trims():
    text = lane.deck("header.spice", "cells.spice", VDD, bw_code=5, trim_even=9, trim_odd=6, stop=20e-9)
    assert "Vcode0 code0 0 1.8" in text and "Vcode1 code1 0 0" in text and "Vcode2 code2 0 1.8" in text
    assert "Vtrim_even0 trim_even0 0 1.8" in text and "Vtrim_even3 trim_even3 0 1.8" in text
    assert "Vtrim_odd0 trim_odd0 0 0" in text and "Vtrim_odd2 trim_odd2 0 1.8" in text
    assert "Xslice sig threshold" in text and "kp_frontend" in text


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        lane.main(["lane"])


@pytest.mark.parametrize("argv", [[], ["eye"], ["lane", "--jobs", "2"]])
def test_bad_arguments_fail(argv):
    with pytest.raises(SystemExit):
        lane.main(argv)


def test_garbled_waveform_file_fails(tmp_path, monkeypatch):
    (tmp_path / "lane.txt").write_text("time v(sig)\n0 0.8\n")

    def fake_run(*args, **kwargs):
        class Done:
            returncode = 0
        return Done()

    monkeypatch.setattr(decks.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError):
        decks.simulate(tmp_path, "* empty\n.end\n")


# which netlist of the gain core a run reads

def test_core_source_tells_schematic_from_extraction(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt kp_gain_core in out code0 code1 code2 vdd vss\nXtia in tia_out vdd_tia vss kp_tia_dev\n"
                         ".ends\n.subckt kp_tia_dev in out vdd_stage vss\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* kp_gain_core\n.subckt kp_gain_core in out code0 code1 code2 vdd vss\n"
                         "X0 tia_out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1.35 l=0.15\n.ends\n")
    assert decks.core_source(schematic) == "schematic"
    assert decks.core_source(extracted) == "extracted layout"


def test_core_source_needs_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt kp_tia_dev in out vdd_stage vss\n.ends\n")
    with pytest.raises(RuntimeError):
        decks.core_source(netlist)
    with pytest.raises(FileNotFoundError):
        decks.core_source(tmp_path / "missing.spice")


@pytest.mark.parametrize("model, lane_height, error", [(0.11, 0.10, 10.0), (0.10, 0.11, 100 / 11)])
def test_agreement_error_is_against_the_lane(model, lane_height, error):
    assert lane.agreement_error(model, lane_height) == pytest.approx(error)


def test_agreement_error_needs_an_open_lane_eye():
    with pytest.raises(ValueError, match="closed"):
        lane.agreement_error(0.1, 0.0)
    with pytest.raises(ValueError, match="closed"):
        lane.agreement_error(0.1, float("nan"))


# start of each lane run

UI = decks.UI
PERIOD_TIME = 127 * UI


def test_period_averages_of_a_ramp():
    time = np.linspace(0, 200e-9, 20001)
    slope = 3e6
    averages = lane.period_averages(time, slope * time, 4, 2)
    starts = decks.DATA_START + (4 + 127 * np.arange(2)) * UI
    assert averages == pytest.approx(slope * (starts + PERIOD_TIME / 2), rel=1e-6)


def test_period_averages_need_the_whole_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError, match="periods"):
        lane.period_averages(time, np.zeros_like(time), 4, 2)


def test_remaining_error_of_a_geometric_settle():
    # 1 - 0.5**n ends at 1, so after the last average 0.5**n is left
    averages = 1 - 0.5 ** np.arange(10)
    assert lane.remaining_error(averages, 3) == pytest.approx(0.5 ** 9, rel=1e-9)
    assert lane.remaining_error(2 - averages, 3) == pytest.approx(0.5 ** 9, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_remaining_error_of_a_run_caught_turning(order):
    # a dip and a rise back: the differences change sign, so the larger one is taken, whichever comes first
    dip = np.array([0.0, -0.9e-3, -0.9e-3, -0.9e-3, -0.3e-3, 0.0, 0.0])
    averages = dip if order == 1 else dip[::-1]
    assert lane.remaining_error(averages, 3) == pytest.approx(0.9e-3)


def test_remaining_error_of_a_steady_run_is_zero():
    assert lane.remaining_error(np.full(7, 0.66), 3) == 0


@pytest.mark.parametrize("averages", [np.zeros(6), np.array([0, 1, np.nan, 1, 1, 1, 1.0])])
def test_remaining_error_needs_three_finite_averages(averages):
    with pytest.raises(ValueError):
        lane.remaining_error(averages, 3)


def _bit_stream(time, bits, start, rise):
    """A waveform that steps between -1 and +1 with linear edges of `rise` seconds, one bit each UI."""
    volts = np.full_like(time, -1.0)
    level = -1.0
    for n, bit in enumerate(bits):
        target = 1.0 if bit else -1.0
        edge = start + n * UI
        ramp = np.clip((time - edge) / rise, 0, 1)
        volts = np.where(time >= edge, level + (target - level) * ramp, volts)
        level = target
    return volts


def test_start_figures_of_a_known_lane():
    bits = lane.bits_sent()
    time = np.arange(0, decks.DATA_START + (len(bits) + 8) * UI, 1e-12)
    # light lowers sig, so sig is the inverted bit stream about 0.8 V, 300 mV pp on 100 ps edges
    sig = 0.8 - 0.15 * _bit_stream(time, bits, decks.DATA_START + UI, 100e-12)
    threshold = np.full_like(time, 0.803)
    found = lane.start_figures(time, sig, threshold)
    # a period holds 64 ones and 63 zeros, so sig's mean sits 0.15 / 127 V below 0.8 V
    assert found["threshold_gap"] == pytest.approx(0.003 + 0.15 / 127, abs=2e-5)
    assert abs(found["sig_drift"]) < 1e-5
    # 3 mV above the middle on edges of 3 mV/ps lengthens every one by 2 ps and shortens every zero by as much
    assert found["distortion_ui"] == pytest.approx(2e-12 / UI, rel=0.05)


def test_start_figures_of_a_drifting_lane():
    bits = lane.bits_sent()
    time = np.arange(0, decks.DATA_START + (len(bits) + 8) * UI, 1e-12)
    falling = 1e-3 / PERIOD_TIME
    sig = 0.8 - 0.15 * _bit_stream(time, bits, decks.DATA_START + UI, 100e-12) - falling * time
    found = lane.start_figures(time, sig, np.full_like(time, 0.8))
    assert found["sig_drift"] == pytest.approx(-1e-3, rel=0.01)


def test_start_figures_sign_of_the_gap():
    bits = lane.bits_sent()
    time = np.arange(0, decks.DATA_START + (len(bits) + 8) * UI, 1e-12)
    sig = 0.8 - 0.15 * _bit_stream(time, bits, decks.DATA_START + UI, 100e-12)
    (first, end), _ = lane.compared_windows()
    mean = lane.window_mean(time, sig, first, end)
    below = lane.start_figures(time, sig, np.full_like(time, mean - 0.002))
    assert below["threshold_gap"] == pytest.approx(-0.002, abs=1e-5)
    assert abs(below["sig_drift"]) < 1e-5


def test_start_figures_need_the_compared_bits():
    time = np.arange(0, 50e-9, 1e-12)
    with pytest.raises(ValueError):
        lane.start_figures(time, np.full_like(time, 0.8), np.full_like(time, 0.8))


def test_free_deck_clocks_the_slicers_over_the_last_period():
    text = lane.free_deck("header.spice", "cells.spice", 1.8, 3, periods=4)
    clocks = [line for line in text.splitlines() if "PULSE(" in line]
    assert len(clocks) == 2
    delay = float(clocks[0].split()[5].rstrip("p")) * 1e-12
    clocked_from = decks.DATA_START + (lane.PREAMBLE_BITS + 3 * 127) * UI
    assert clocked_from - 3e-9 < delay < clocked_from
    assert "Xslicer_even threshold sig clk_even" in text and "Xslicer_odd threshold sig clk_odd" in text
    assert "Xslice " not in text
    with pytest.raises(ValueError):
        lane.free_deck("header.spice", "cells.spice", 1.8, 3, periods=0)


def test_lane_deck_starts_at_the_given_state():
    start = {"xfrontend.xoffset.drive": 0.661, "threshold": 0.785}
    text = lane.deck("header.spice", "cells.spice", 1.8, 3, 8, 8, 100e-9, start_at=start)
    assert ".ic v(xfrontend.xoffset.drive)=0.661000 v(threshold)=0.785000" in text
    assert ".ic" not in lane.deck("header.spice", "cells.spice", 1.8, 3, 8, 8, 100e-9)
