import pytest

from kaipra import clocking

CODE_LOG = """coarse 19 fine 0 0.98 GHz
f_min_ghz = 0.508394
f_max_ghz = 1.22863
fine_step_ppm = 197.895
monotonic = 1
coarse_step_ratio = 0.43
coarse_code = 19
fine_code = 218
code_frequency_ghz = 1.00027
vring_v = 1.34553
"""


def test_figures_read_every_name():
    found = clocking.figures(CODE_LOG, clocking.CODE_FIGURES)
    assert found["fine_step_ppm"] == pytest.approx(197.895)
    assert found["coarse_code"] == 19 and found["fine_code"] == 218
    assert len(found) == len(clocking.CODE_FIGURES)


def test_figures_fail_on_a_missing_name():
    with pytest.raises(ValueError, match="monotonic"):
        clocking.figures(CODE_LOG.replace("monotonic = 1\n", ""), clocking.CODE_FIGURES)


def test_figures_fail_on_a_garbled_value():
    with pytest.raises(ValueError, match="fine_step_ppm"):
        clocking.figures(CODE_LOG.replace("197.895", "19x.8"), clocking.CODE_FIGURES)
    with pytest.raises(ValueError, match="vring_v"):
        clocking.figures(CODE_LOG.replace("1.34553", "nan"), clocking.CODE_FIGURES)


def test_figures_fail_on_a_name_printed_twice():
    with pytest.raises(ValueError, match="twice"):
        clocking.figures(CODE_LOG + "monotonic = 0\n", clocking.CODE_FIGURES)


def test_an_optional_figure_may_be_absent():
    log = "loaded_frequency_ghz = 1.0\nproportional_ppm = 1700\ncurrent_ma = 0.9\nswing_v = 1.4\nloaded_vring_v = 1.3\n"
    assert "spacing_error_ps" not in clocking.figures(log, clocking.LOADED_FIGURES, clocking.OPTIONAL_FIGURES)
    found = clocking.figures(log + "spacing_error_ps = 5.2\n", clocking.LOADED_FIGURES, clocking.OPTIONAL_FIGURES)
    assert found["spacing_error_ps"] == 5.2


def test_expected_measure_failures_pass_and_others_do_not():
    log = ("Error: measure  t_even  when(WHEN) : out of interval\n"
           "Error: measure  period  trig(TARG) : out of interval\n"
           "doAnalyses: TRAN:  Timestep too small\n"
           "note: fine\n")
    problems = clocking.failures(log, clocking.MAY_FAIL)
    assert len(problems) == 2
    assert "period" in problems[0] and "Timestep" in problems[1]
    assert clocking.failures("Error: measure  t_next  when(WHEN) : out of interval\n", clocking.MAY_FAIL) == []


def test_load_shift_sign_and_size():
    assert clocking.load_shift_ppm(1.0, 1.0001) == pytest.approx(100.0)
    assert clocking.load_shift_ppm(1.0001, 1.0) == pytest.approx(-99.99, abs=0.01)
    assert clocking.load_shift_ppm(0.5, 0.5005) == pytest.approx(1000.0)
    with pytest.raises(ValueError):
        clocking.load_shift_ppm(0.0, 1.0)


def test_compose_keeps_the_title_first_and_sets_the_codes():
    text = clocking.compose("TITLE\n.param a=1\nR1 a 0 1\n", "/h.spice", "/n.spice", {"coarse": 19.0, "fine": 218})
    lines = text.splitlines()
    assert lines[0] == "TITLE"
    assert lines[1:4] == ['.include "/h.spice"', '.include "/n.spice"', ".param coarse=19 fine=218"]
    assert lines[4:] == [".param a=1", "R1 a 0 1"]


def test_both_decks_print_what_the_bench_reads():
    code = clocking.CODE_DECK.read_text()
    loaded = clocking.LOADED_DECK.read_text()
    for name in clocking.CODE_FIGURES:
        assert f'echo "{name} = ' in code
    for name in (*clocking.LOADED_FIGURES, *clocking.OPTIONAL_FIGURES):
        assert f'echo "{name} = ' in loaded
    for name in clocking.MAY_FAIL:
        assert f"meas tran {name} " in loaded
