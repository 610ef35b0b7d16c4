import numpy as np
import pytest

from kaipra import proportional_loop as loop
from kaipra.decks import UI
from kaipra.prbs import prbs7


def test_wrap_into_half_spans():
    assert np.allclose(loop.wrap([0.3, 0.6, -0.6, 1.2], 1.0), [0.3, -0.4, 0.4, 0.2])


def test_eye_centre_is_half_a_ui_after_the_crossings():
    crossings = 3e-9 + 100e-12 + UI * np.arange(40) + np.tile([-10e-12, 10e-12], 20)
    assert loop.eye_centre(crossings) == pytest.approx(350e-12, abs=0.5e-12)


def test_eye_centre_across_the_wrap():
    crossings = UI * np.arange(40) + np.tile([-20e-12, 20e-12], 20)
    assert loop.eye_centre(crossings) == pytest.approx(250e-12, abs=0.5e-12)


def test_eye_centre_needs_crossings():
    with pytest.raises(ValueError):
        loop.eye_centre([1e-9, 1.5e-9])
    with pytest.raises(ValueError):
        loop.eye_centre(np.linspace(0, 10 * UI, 40, endpoint=False) + np.random.default_rng(1).uniform(0, UI, 40))


def test_phase_error_sign_late_is_positive():
    errors = loop.phase_errors([1.4e-9, 2.3e-9], 350e-12)
    assert errors[0] == pytest.approx(50e-12)
    assert errors[1] == pytest.approx(-50e-12)


def test_lock_time_and_dither():
    edges = np.arange(100) * 1e-9
    errors = np.where(np.arange(100) < 30, 200e-12 - np.arange(100) * 5e-12, np.tile([2e-12, -2e-12], 50))
    found = loop.lock(edges, errors, band=25e-12, periods=40)
    assert found.index == 30
    assert found.time == pytest.approx(30e-9)
    settled = loop.tail(edges, errors, periods=40)
    assert settled.peak_to_peak == pytest.approx(4e-12)
    assert settled.rms == pytest.approx(2e-12)
    assert abs(settled.drift) < 0.5e-12


def test_tail_drift_has_its_sign_and_size():
    edges = np.arange(100) * 1e-9
    late = loop.tail(edges, np.arange(100) * 1e-12, periods=40)
    assert late.drift == pytest.approx(39e-12)
    assert late.mean == pytest.approx(79.5e-12)
    assert loop.tail(edges, -np.arange(100) * 1e-12, periods=40).drift == pytest.approx(-39e-12)


def test_lock_fails_when_the_tail_wanders():
    edges = np.arange(100) * 1e-9
    errors = np.linspace(0, 200e-12, 100)
    with pytest.raises(ValueError):
        loop.lock(edges, errors, band=25e-12, periods=40)
    with pytest.raises(ValueError):
        loop.lock(edges[:10], errors[:10], periods=40)


def test_lock_fails_on_a_slow_drift_inside_the_band():
    edges = np.arange(100) * 1e-9
    dither = np.tile([3e-12, -3e-12], 50)
    drifting = np.linspace(0, 40e-12, 100) + dither
    with pytest.raises(ValueError, match="drifts"):
        loop.lock(edges, drifting, band=25e-12, periods=40)
    with pytest.raises(ValueError, match="drifts"):
        loop.lock(edges, -drifting, band=25e-12, periods=40)
    steady = np.linspace(0, 8e-12, 100) + dither
    assert loop.lock(edges, steady, band=25e-12, periods=40).index == 0


def test_prbs7_count_finds_the_pattern_after_garbage():
    bits = [0] * 20 + prbs7(200, 0x35)
    bits[100] ^= 1
    bits[150] = None
    count = loop.prbs7_count(bits)
    assert 13 <= count.seeded_at <= 20
    assert count.checked == len(bits) - count.seeded_at - 7
    assert count.errors == 2


def test_prbs7_count_ignores_a_stuck_slicer():
    with pytest.raises(ValueError):
        loop.prbs7_count([0] * 100)


def test_prbs7_count_without_pattern_fails():
    with pytest.raises(ValueError):
        loop.prbs7_count([0, 1, 1] * 40)


def test_data_delay_puts_the_clock_a_quarter_ui_late():
    delay = loop.data_delay(10.3e-9, 120e-12)
    assert 0 <= delay < UI
    assert np.mod(10.3e-9 - (120e-12 + delay), UI) == pytest.approx(0.25 * UI)
    assert loop.data_delay(10.3e-9, 400e-12) != pytest.approx(delay)


def test_crossings_either_way():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    volts = np.array([-1.0, 1.0, 3.0, -1.0])
    assert np.allclose(loop.zero_crossings(times, volts), [0.5, 2.75])


def test_shifted_pwl_moves_every_edge_but_the_first():
    plain = loop.pwl([1, 0, 1], 0.0, 1.0).split()
    later = loop.shifted_pwl([1, 0, 1], 100e-12).split()
    assert later[0] == plain[0]
    assert float(later[4][:-1]) == pytest.approx(float(plain[4][:-1]) + 100)


def loop_log(tmp_path, errors="0", locked=True):
    from kaipra.proportional_record import FIGURES
    values = {"errors": errors, "locked": "1" if locked else "0"}
    if not locked:
        values.update(lock_ns="none", lock_ui="none")
    lines = [f"{name} = {values.get(name, '1.5')}" for name in FIGURES]
    path = tmp_path / "command.log"
    path.write_text("note: the gain core is simulated from its extracted layout\n" + "\n".join(lines) + "\n")
    return path


def test_record_reads_every_figure(tmp_path):
    from kaipra.proportional_record import read_figures
    figures = read_figures(loop_log(tmp_path, errors="3"))
    assert figures["errors"] == 3
    assert figures["lock_ns"] == 1.5


def test_record_keeps_an_unlocked_run(tmp_path):
    from kaipra.proportional_record import read_figures
    figures = read_figures(loop_log(tmp_path, locked=False))
    assert figures["locked"] == 0 and figures["lock_ns"] is None


def test_record_fails_when_lock_and_its_time_disagree(tmp_path):
    from kaipra.proportional_record import read_figures
    path = loop_log(tmp_path, locked=False)
    path.write_text(path.read_text().replace("locked = 0", "locked = 1"))
    with pytest.raises(ValueError, match="disagrees"):
        read_figures(path)
    path = loop_log(tmp_path)
    path.write_text(path.read_text().replace("locked = 1", "locked = 0"))
    with pytest.raises(ValueError, match="disagrees"):
        read_figures(path)
    path = loop_log(tmp_path)
    path.write_text(path.read_text().replace("bits = 1.5", "bits = none"))
    with pytest.raises(ValueError, match="not a number"):
        read_figures(path)


def test_record_fails_on_a_missing_or_garbled_figure(tmp_path):
    from kaipra.proportional_record import read_figures
    path = loop_log(tmp_path, errors="nan?")
    with pytest.raises(ValueError):
        read_figures(path)
    path.write_text("bits = 10\n")
    with pytest.raises(ValueError):
        read_figures(path)


def test_record_trace_needs_its_columns(tmp_path):
    from kaipra.proportional_record import read_trace
    path = tmp_path / "phase_trace.csv"
    path.write_text("time_ns,phase_ui\n" + "".join(f"{k},{0.25 - k * 0.01}\n" for k in range(20)))
    times, phases = read_trace(path)
    assert phases[0] == 0.25 and times[-1] == 19
    path.write_text("time,phase\n1,2\n")
    with pytest.raises(ValueError):
        read_trace(path)


def test_phase_detector_waits_for_the_data():
    assert loop.enable_source(1.8, None) == "Venable pd_enable 0 0"
    source = loop.enable_source(1.8, 25e-9)
    assert source == "Venable pd_enable 0 PWL(0 0 25000p 0 25040p 1.8)"
    assert loop.enable_source(1.8, 30e-9) != source


def test_ring_start_names_nodes_of_the_cells():
    import re
    from kaipra.decks import ROOT
    parent = (ROOT / "cells" / "kp_slice_cdr.spice").read_text()
    ring = (ROOT / "cells" / "kp_ring_dco.spice").read_text()
    ring_body = ring[ring.index(".subckt kp_ring_dco"):ring.index(".ends kp_ring_dco")]
    instance = re.search(r"(?m)^(X\w+)\s(?:[^\n]|\n\+)*?kp_ring_dco\s*$", parent).group(1).lower()
    start = loop.ring_ic()
    assert len(start) == 9
    for node, volts in start.items():
        prefix, name = node.rsplit(".", 1)
        assert prefix == f"xslice.{instance}"
        assert re.search(rf"\s{name}\s", ring_body), name
    assert start["xslice.xdco.ring_p0"] == pytest.approx(1.2)
    assert start["xslice.xdco.ring_n0"] == 0


def test_ring_start_fails_on_a_node_the_cell_lacks():
    from kaipra.decks import ROOT
    ring = (ROOT / "cells" / "kp_ring_dco.spice").read_text()
    assert loop.missing_ring_nodes(ring) == []
    assert loop.missing_ring_nodes(ring, {"ring0p": 0, "ring_p0": 1, "vring": 1}) == ["ring0p"]
    with pytest.raises(ValueError):
        loop.missing_ring_nodes(ring.replace(".subckt kp_ring_dco", "* no subcircuit"))
