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


@pytest.mark.parametrize("argv", [[], ["eye"], ["lane", "--jobs", "0"]])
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
