import math
import re

import numpy as np
import pytest

from kaipra import characterise as blocks
from kaipra import decks

from test_benches import CASES

VDD = 1.8
BOLTZMANN = 1.380649e-23
SWING = 80e-6


@pytest.fixture(autouse=True)
def start_up(tmp_path_factory, monkeypatch):
    folder = tmp_path_factory.mktemp("spiceinit")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))


def header(folder, temperature=27):
    path = folder / "header.spice"
    path.write_text(f"* stand-in corner\n.temp {temperature}\n.param vdd={VDD}\n")
    return path


def without(text, name):
    return re.sub(rf"^\.subckt {name} .*?^\.ends[^\n]*\n", "", text, flags=re.MULTILINE | re.DOTALL)


def netlist(folder, *standins, params=None, drop=(), name="standin.spice"):
    # Stand-ins are copied in rather than included, so that the deck sees which cells they define.
    text = ""
    for standin in standins:
        part = (CASES / standin).read_text()
        for cell in drop:
            part = without(part, cell) if standin != drop[cell] else part
        text += part + "\n"
    text += "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    path = folder / name
    path.write_text(text)
    return path


# pulse response

def first_order_pulse(time, zt, pole):
    # one bit of 40 ps edges through a single pole
    tau = 1 / (2 * math.pi * pole)

    def ramp(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))

    edge, ui = decks.EDGE, decks.UI
    return zt * SWING * (ramp(time) - ramp(time - edge) - ramp(time - ui) + ramp(time - ui - edge)) / edge


@pytest.fixture
def flat_path(monkeypatch):
    monkeypatch.setattr(blocks, "OPTICAL_PATH", CASES / "flat_optical_path.spice")


@pytest.mark.parametrize("pole", [2e9, 0.7e9])
def test_pulse_matches_a_single_pole(tmp_path, flat_path, pole):
    params = {"frontend_zt_code0": "2k", "frontend_zt_code7": "4k", "frontend_pole": pole}
    pulses = blocks.pulse_responses(header(tmp_path), netlist(tmp_path, "first_order_frontend.spice", params=params),
                                    VDD, tmp_path, codes=[0, 7])
    assert sorted(pulses) == [0, 7]
    for code, zt in ((0, 2e3), (7, 4e3)):
        pulse = pulses[code]
        fine = np.arange(0, 5e-9, 0.1e-12)
        expected = first_order_pulse(fine, zt, pole)
        assert pulse.peak == pytest.approx(np.max(expected), rel=0.01)
        assert pulse.peak_time == pytest.approx(fine[np.argmax(expected)], abs=5e-12)
        assert np.max(np.abs(pulse.volts - first_order_pulse(pulse.time, zt, pole))) < 0.02 * np.max(expected)
        assert pulse.common_mode == pytest.approx(0.9 - zt * 67e-6, abs=1e-4)
        assert pulse.time[0] < 0 < pulse.time[-1] and pulse.time[-1] >= 39 * decks.UI


def test_pulse_through_the_optical_path_keeps_its_area(tmp_path):
    pulses = blocks.pulse_responses(header(tmp_path), netlist(tmp_path, "first_order_frontend.spice"), VDD, tmp_path,
                                    codes=[7])
    pulse = pulses[7]
    # the channel's DC gain is one, so it moves the pulse but keeps its area
    area = np.sum(pulse.volts) * (pulse.time[1] - pulse.time[0])
    assert area == pytest.approx(4e3 * SWING * decks.UI, rel=0.01)
    assert pulse.peak < 0.95 * 4e3 * SWING
    assert pulse.peak_time > decks.UI


@pytest.mark.parametrize("params", [{"frontend_sign": 1}, {"frontend_zt_code7": 0}], ids=["inverted", "dead"])
def test_pulse_of_a_wrong_front_end_fails(tmp_path, flat_path, params):
    with pytest.raises(RuntimeError):
        blocks.pulse_responses(header(tmp_path), netlist(tmp_path, "first_order_frontend.spice", params=params),
                               VDD, tmp_path, codes=[7])


def test_front_end_without_a_port_fails(tmp_path, flat_path):
    path = netlist(tmp_path, "first_order_frontend.spice")
    path.write_text(path.read_text().replace(".subckt kp_frontend pad sig threshold", ".subckt kp_frontend pad sig"))
    with pytest.raises(RuntimeError):
        blocks.pulse_responses(header(tmp_path), path, VDD, tmp_path, codes=[7])


# noise

def resistor_noise(resistance, temperature):
    four_kt = 4 * BOLTZMANN * (temperature + 273.15)
    corner = 1 / (2 * math.pi * resistance * 100e-15)
    output = four_kt * resistance * corner * (math.atan(1e10 / corner) - math.atan(1e5 / corner))
    return math.sqrt(output), math.sqrt(four_kt / resistance * (1.5e9 - 1e5))


@pytest.mark.parametrize("resistance", [1e3, 4e3])
def test_noise_of_a_resistor(tmp_path, resistance):
    path = netlist(tmp_path, "resistor_frontend.spice", params={"frontend_resistance": resistance})
    found = blocks.output_noise(header(tmp_path, temperature=105), path, VDD, tmp_path, codes=[3])
    output, referred = resistor_noise(resistance, 105)
    assert found[3].output_v == pytest.approx(output, rel=0.01)
    assert found[3].input_a == pytest.approx(referred, rel=0.01)


def test_noise_without_gain_fails(tmp_path):
    path = netlist(tmp_path, "resistor_frontend.spice")
    path.write_text(path.read_text().replace("Esig sig vss pad vss 1", "Rsig sig vss 1k"))
    with pytest.raises(RuntimeError, match="transimpedance"):
        blocks.output_noise(header(tmp_path), path, VDD, tmp_path, codes=[7])


def test_missing_include_fails(tmp_path):
    broken = header(tmp_path)
    broken.write_text(broken.read_text() + f'.include "{tmp_path / "absent.spice"}"\n')
    with pytest.raises(RuntimeError):
        blocks.output_noise(broken, netlist(tmp_path, "resistor_frontend.spice"), VDD, tmp_path, codes=[7])


def test_band_rms_of_known_spectra():
    frequency = np.logspace(5, 10, 251)
    assert blocks.band_rms(frequency, np.full_like(frequency, 2e-9), 1e5, 1.5e9) == pytest.approx(
        2e-9 * math.sqrt(1.5e9 - 1e5), rel=1e-6)
    # 1/f power integrates to a logarithm
    assert blocks.band_rms(frequency, 1e-6 / np.sqrt(frequency), 1e6, 1e9) == pytest.approx(
        1e-6 * math.sqrt(math.log(1e3)), rel=1e-6)
    with pytest.raises(ValueError):
        blocks.band_rms(frequency[::-1], np.full_like(frequency, 2e-9), 1e5, 1e9)
    with pytest.raises(ValueError):
        blocks.band_rms(frequency, np.zeros_like(frequency), 1e5, 1e9)
    with pytest.raises(ValueError):
        blocks.band_rms(frequency, np.full_like(frequency, 2e-9), 1e5, 2e10)


# clock trim

@pytest.mark.parametrize("trim_step, code_step", [(6e-12, 20e-12), (12e-12, 5e-12)])
def test_trim_delays_follow_code_and_trim(tmp_path, trim_step, code_step):
    params = {"trim_base": "150p", "trim_step": trim_step, "code_step": code_step}
    delays, lost = blocks.trim_delays(header(tmp_path), netlist(tmp_path, "code_delay_trim.spice", params=params),
                                      VDD, tmp_path)
    assert delays.shape == (8, 16) and lost == {}
    code, trim = np.meshgrid(np.arange(8), np.arange(16), indexing="ij")
    expected = 150e-12 + trim_step * trim + code_step * (7 - code)
    # from the start of the source edge: half the 40 ps edge to the stand-in's midpoint, and about 2 ps of its own
    assert np.all(np.abs(delays - expected - 22e-12) < 2e-12)
    assert np.all(np.abs((delays - delays[7][0]) - (expected - expected[7][0])) < 0.5e-12)


def test_trims_that_lose_the_clock_are_listed(tmp_path):
    # the stand-in's ramp stops at about 0.5 V a cycle, so delays past about 480 ps never rise
    params = {"trim_base": "200p", "trim_step": "20p", "code_step": 0}
    delays, lost = blocks.trim_delays(header(tmp_path), netlist(tmp_path, "code_delay_trim.spice", params=params),
                                      VDD, tmp_path)
    assert {trim for code, trim in lost} >= {15} and {code for code, trim in lost} == set(range(8))
    assert all(trim >= 13 for code, trim in lost)
    assert np.all(np.isnan(delays[:, 15])) and np.all(np.isfinite(delays[:, :12]))


def test_edge_delays_near_a_whole_period():
    time = np.arange(0, 8e-9, 1e-12)
    # edges alternate 996 ps and 1003 ps after their bench edge, so the delay straddles the period
    starts = [blocks.CLOCK_START + k * 1e-9 + (996e-12 if k % 2 else 1003e-12) for k in range(7)]
    volts = np.zeros_like(time)
    for start in starts:
        volts[(time >= start) & (time < start + 0.5e-9)] = VDD
    # the median is one of the two, and neither reads as a delay near zero
    assert blocks.edge_delays(time, volts, VDD) == pytest.approx(999.5e-12, abs=4e-12)


def test_trim_that_never_rises_fails(tmp_path):
    path = netlist(tmp_path, "code_delay_trim.spice", params={"trim_base": "2n"})
    with pytest.raises(RuntimeError, match="clock-trim"):
        blocks.trim_delays(header(tmp_path), path, VDD, tmp_path)


@pytest.mark.parametrize("delay", [620e-12, 180e-12])
def test_edge_delays_past_half_a_period(delay):
    time = np.arange(0, 8e-9, 1e-12)
    phase = np.mod(time - blocks.CLOCK_START - delay, 1e-9)
    volts = np.where((time >= blocks.CLOCK_START + delay) & (phase < 0.5e-9), VDD, 0.0)
    assert blocks.edge_delays(time, volts, VDD) == pytest.approx(delay, abs=2e-12)


def test_edge_delays_with_the_first_edge_swallowed():
    time = np.arange(0, 8e-9, 1e-12)
    phase = np.mod(time - blocks.CLOCK_START - 700e-12, 1e-9)
    volts = np.where((time >= blocks.CLOCK_START + 1.7e-9) & (phase < 0.5e-9), VDD, 0.0)
    assert blocks.edge_delays(time, volts, VDD) == pytest.approx(700e-12, abs=2e-12)


def test_edge_delays_need_a_steady_clock():
    time = np.arange(0, 8e-9, 1e-12)
    phase = np.mod(time - blocks.CLOCK_START - 300e-12 - 30e-12 * np.floor(time / 1e-9), 1e-9)
    volts = np.where((time >= blocks.CLOCK_START) & (phase < 0.5e-9), VDD, 0.0)
    with pytest.raises(ValueError):
        blocks.edge_delays(time, volts, VDD)


def test_edge_delays_need_enough_edges():
    time = np.arange(0, 8e-9, 1e-12)
    volts = np.where((time > 1e-9) & (time < 1.5e-9), VDD, 0.0)
    with pytest.raises(ValueError):
        blocks.edge_delays(time, volts, VDD)


# slicer

@pytest.mark.parametrize("offset, time_one, time_zero", [(6.3e-3, 60e-12, 90e-12), (-4.6e-3, 90e-12, 60e-12)])
def test_slicer_offset_and_decision_times(tmp_path, offset, time_one, time_zero):
    params = {"slicer_offset": offset, "slicer_time_one": time_one, "slicer_time_zero": time_zero}
    [figures] = blocks.slicer_figures(header(tmp_path), netlist(tmp_path, "timed_slicer.spice", params=params),
                                      VDD, tmp_path, [0.8])
    assert figures.decided and figures.common_mode == 0.8
    assert figures.offset_v == pytest.approx(offset, abs=0.5e-3)
    assert 0 <= figures.sensitivity_v <= 0.5e-3
    assert figures.decision_time_one_s == pytest.approx(time_one, abs=2e-12)
    assert figures.decision_time_zero_s == pytest.approx(time_zero, abs=2e-12)


def test_slicer_offset_beyond_the_held_level(tmp_path):
    params = {"slicer_offset": -11.6e-3, "slicer_time_one": 60e-12}
    [figures] = blocks.slicer_figures(header(tmp_path), netlist(tmp_path, "timed_slicer.spice", params=params),
                                      VDD, tmp_path, [0.8])
    assert figures.decided and figures.offset_v == pytest.approx(-11.6e-3, abs=0.5e-3)
    assert figures.decision_time_one_s == pytest.approx(60e-12, abs=2e-12)
    assert math.isnan(figures.decision_time_zero_s) and "-10 mV" in figures.note


def test_slicer_sensitivity_from_hysteresis(tmp_path):
    # after a one, -10 mV does not flip this slicer, but it still decides -10 mV after a zero
    params = {"slicer_offset": -5.2e-3, "slicer_hysteresis": 6.1e-3}
    [figures] = blocks.slicer_figures(header(tmp_path), netlist(tmp_path, "timed_slicer.spice", params=params),
                                      VDD, tmp_path, [0.8])
    assert figures.decided and not figures.note
    assert figures.offset_v == pytest.approx(-5.2e-3, abs=0.5e-3)
    assert figures.sensitivity_v == pytest.approx(6.1e-3, abs=0.5e-3)
    assert figures.decision_time_zero_s == pytest.approx(80e-12, abs=2e-12)


@pytest.mark.parametrize("common_modes", [[0.6, 0.8], [0.8, 0.6]])
def test_slicer_without_a_decision_is_reported(tmp_path, common_modes):
    path = netlist(tmp_path, "timed_slicer.spice", params={"slicer_offset": 3e-3, "slicer_lowest_common": 0.7})
    found = blocks.slicer_figures(header(tmp_path), path, VDD, tmp_path, common_modes)
    assert [figures.common_mode for figures in found] == common_modes
    for figures in found:
        if figures.common_mode > 0.7:
            assert figures.decided and figures.offset_v == pytest.approx(3e-3, abs=0.5e-3)
        else:
            assert not figures.decided and figures.note
            assert math.isnan(figures.offset_v) and math.isnan(figures.sensitivity_v)
            assert math.isnan(figures.decision_time_one_s) and math.isnan(figures.decision_time_zero_s)


def test_slicer_with_swapped_outputs_fails(tmp_path):
    path = netlist(tmp_path, "timed_slicer.spice", params={"slicer_offset": 3e-3})
    path.write_text(path.read_text().replace(".subckt kp_slicer inp inn clk outp outn vdd vss",
                                             ".subckt kp_slicer inp inn clk outn outp vdd vss"))
    with pytest.raises(RuntimeError, match="swapped"):
        blocks.slicer_figures(header(tmp_path), path, VDD, tmp_path, [0.8])


# whole corner

def test_garbled_waveform_fails(tmp_path, monkeypatch):
    def fake_run(*args, cwd, **kwargs):
        (cwd / "pulse_code7.txt").write_text("time v(pulse_sig)\n0 0.8\n1e-12\n")

        class Done:
            returncode = 0
        return Done()

    monkeypatch.setattr(decks.subprocess, "run", fake_run)
    with pytest.raises(RuntimeError):
        blocks.pulse_responses(header(tmp_path), netlist(tmp_path, "first_order_frontend.spice"), VDD, tmp_path,
                               codes=[7])


def test_characterise_passes_each_code_its_common_mode(tmp_path, flat_path):
    cells = ("first_order_frontend.spice", "code_delay_trim.spice", "timed_slicer.spice")
    path = netlist(tmp_path, *cells, drop={"kp_slicer": "timed_slicer.spice"},
                   params={"frontend_zt_code0": "2k", "frontend_zt_code7": "4k", "slicer_lowest_common": 0.67})
    found = blocks.characterise(header(tmp_path), path, VDD, tmp_path / "corner")

    assert found.delays.shape == (8, 16)
    assert sorted(found.pulses) == sorted(found.noise) == sorted(found.slicer) == list(range(8))
    for code in range(8):
        common_mode = found.pulses[code].common_mode
        assert common_mode == pytest.approx(0.9 - (2e3 + 2e3 * code / 7) * 67e-6, abs=1e-4)
        assert found.slicer[code].common_mode == common_mode
        # the higher codes sit too low for the stand-in slicer
        assert found.slicer[code].decided == (common_mode > 0.68)
    assert found.pulses[0].peak < found.pulses[7].peak
    assert found.seconds["wall"] > 0
    assert set(found.cpu_seconds) == {"pulse", "slicer", "trim", "noise", "total"}
    assert found.cpu_seconds["total"] == pytest.approx(sum(found.cpu_seconds[part] for part in
                                                           ("pulse", "slicer", "trim", "noise")), rel=0.01)

    # one ngspice run for each kind of deck, the codes stepped inside it
    assert sorted(path.name for path in (tmp_path / "corner").iterdir()) == ["noise", "pulse", "slicer", "trim"]


def test_decks_follow_the_bench_conventions(tmp_path):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(".subckt kp_slicer inp inn clk outp outn vdd vss\n.ends\n")
    corner = header(tmp_path)

    pulse = blocks.pulse_deck(corner, leaves, VDD, [5, 2])
    assert str(blocks.PARENTS["kp_frontend"]) in pulse
    assert "Rpulse pulse_source pulse_data 50" in pulse and "Rzeros zeros_source zeros_data 50" in pulse
    assert pulse.count("optical_path\n") == 2 and pulse.count(" slicer_load") == 2
    assert str(blocks.SLICER_LOAD) in pulse
    assert "Vcode0 code0 0 {code0_level}" in pulse
    code5 = pulse[pulse.index("* bw_code 5"):pulse.index("* bw_code 2")]
    assert ("alterparam code0_level = 1.8" in code5 and "alterparam code1_level = 0" in code5
            and "alterparam code2_level = 1.8" in code5)
    assert code5.index("alterparam") < code5.index("reset") < code5.index("tran ") < code5.index("pulse_code5.txt")
    assert "pulse_code2.txt" in pulse[pulse.index("* bw_code 2"):]
    assert f"trtol={blocks.PULSE_TRTOL:g}" in pulse
    noise = blocks.noise_deck(corner, leaves, VDD, [7, 1])
    assert noise.count(" slicer_load") == 1 and str(blocks.SLICER_LOAD) in noise
    # each code's two noise analyses make four plots, the second code's starting at noise5
    assert "setplot noise3" in noise and "let output_spectrum = noise1.onoise_spectrum" in noise
    assert "setplot noise7" in noise and "let output_spectrum = noise5.onoise_spectrum" in noise
    own = netlist(tmp_path, "first_order_frontend.spice")
    assert str(blocks.PARENTS["kp_frontend"]) not in blocks.pulse_deck(corner, own, VDD, [5])

    trims = blocks.trim_deck(corner, leaves, VDD, [2])
    assert trims.count(" kp_clock_trim") == 16 and trims.count(" kp_slicer") == 16
    assert trims.count("PULSE(0 1.8 500.0p 40p 40p 460.0p 1000.0p)") == 16
    assert "Vtrim9_0 trim9_0 0 1.8" in trims and "Vtrim9_1 trim9_1 0 0" in trims and "Vtrim9_3 trim9_3 0 1.8" in trims
    assert "alterparam code1_level = 1.8" in trims and "trim_code2.txt" in trims

    slicer = blocks.slicer_deck(corner, leaves, VDD, [0.75, 0.7])
    assert "Rthreshold threshold_source threshold 295000" in slicer and "Cthreshold threshold 0 3.44e-12" in slicer
    assert "Rsignal signal_source sig 150" in slicer and "Rclock clk_source clk 50" in slicer
    assert "Xlatch outn outp q q_n vdd_slicer 0 kp_sr_latch" in slicer
    assert "alterparam slicer_common = 0.750000" in slicer and "alterparam slicer_common = 0.700000" in slicer
    assert "slicer_1.txt" in slicer


@pytest.mark.parametrize("codes", [[], [8], [3, 3]])
def test_decks_refuse_bad_codes(tmp_path, codes):
    leaves = tmp_path / "leaves.spice"
    leaves.write_text(".subckt kp_slicer inp inn clk outp outn vdd vss\n.ends\n")
    with pytest.raises(ValueError):
        blocks.pulse_deck(header(tmp_path), leaves, VDD, codes)


def test_a_missing_code_table_fails(tmp_path, flat_path, monkeypatch):
    # a run that writes one code's table and not the other's must not pass
    original = blocks.pulse_deck

    def one_table(*args):
        text = original(*args)
        return text.replace("wrdata pulse_code7.txt", "echo pulse_code7 not written\n*")

    monkeypatch.setattr(blocks, "pulse_deck", one_table)
    with pytest.raises(RuntimeError, match="pulse_code7"):
        blocks.pulse_responses(header(tmp_path), netlist(tmp_path, "first_order_frontend.spice"), VDD, tmp_path,
                               codes=[0, 7])
