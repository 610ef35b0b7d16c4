import shutil
import subprocess

import pytest

from kaipra import rtl_bench
from kaipra.rtl_bench import BenchError, read_results, summary

PASSED = '<testcase name="{}" classname="test_kp_logic" time="1.0"/>'
FAILED = '<testcase name="{}" classname="test_kp_logic" time="1.0"><failure message="ERRORS_ODD: got 2"/></testcase>'


def results_file(tmp_path, *cases):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites name="results"><testsuite name="all" package="all">'
                    + "".join(cases) + "</testsuite></testsuites>")
    return path


@pytest.mark.parametrize("order", [("good", "bad"), ("bad", "good")])
def test_summary_counts_a_pass_and_a_miss_in_either_order(tmp_path, order):
    cases = {"good": PASSED.format("good"), "bad": FAILED.format("bad")}
    results = read_results(results_file(tmp_path, *(cases[name] for name in order)))
    assert results == {"good": True, "bad": False}
    lines = summary(results, list(order))
    assert lines[-2:] == ["failures = 1", "cases = 2"]
    assert f"{order[0]}: {'pass' if order[0] == 'good' else 'miss'}" == lines[0]
    assert "bad: miss" in lines and "good: pass" in lines


def test_skipped_case_is_a_miss(tmp_path):
    skipped = '<testcase name="held" classname="test_kp_logic"><skipped/></testcase>'
    results = read_results(results_file(tmp_path, skipped, PASSED.format("good")))
    assert summary(results, ["held", "good"])[-2:] == ["failures = 1", "cases = 2"]


def test_case_without_result_is_an_error(tmp_path):
    results = read_results(results_file(tmp_path, PASSED.format("good")))
    with pytest.raises(BenchError, match="bad"):
        summary(results, ["good", "bad"])


def test_missing_or_garbled_results_file_is_an_error(tmp_path):
    with pytest.raises(BenchError, match="no results file"):
        read_results(tmp_path / "results.xml")
    (tmp_path / "results.xml").write_text("<testsuites><testsuite>")
    with pytest.raises(BenchError, match="unreadable"):
        read_results(tmp_path / "results.xml")


def test_missing_typical_table_fails_before_any_figure(tmp_path, capsys):
    status = rtl_bench.main(["--folder", str(tmp_path), "--typical", str(tmp_path / "model_typical.json")])
    out, err = capsys.readouterr()
    assert status != 0
    assert "model_typical.json is missing" in err
    assert "failures" not in out and "cases" not in out


def test_missing_table_in_model_mode_fails(tmp_path, capsys):
    status = rtl_bench.main(["--case", "training", "--table", str(tmp_path / "none.json"), "--folder", str(tmp_path)])
    assert status != 0
    assert "missing" in capsys.readouterr().err


def test_logic_synthesises_without_latches(tmp_path):
    assert shutil.which("yosys"), "yosys is not on PATH"
    sources = " ".join(sorted(str(path) for path in rtl_bench.RTL.glob("*.sv")))
    run = subprocess.run(["yosys", "-p", f"read_slang {sources}; synth -top kp_logic; check -assert; stat"],
                         capture_output=True, text=True, cwd=tmp_path)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]
    assert "ERROR" not in log
    assert "Latch inferred" not in log
    assert "=== kp_logic ===" in log
    cells = log.split("=== kp_logic ===")[1]
    assert "_DFF" in cells
    assert "latch" not in cells.lower()


def test_design_has_no_initial_blocks_or_x_assignments():
    for path in rtl_bench.RTL.glob("*.sv"):
        text = path.read_text()
        assert "initial" not in text, path.name
        assert "'x" not in text.lower() and "'bx" not in text.lower(), path.name


def test_training_count_is_one_cycle_behind_the_bench():
    assert rtl_bench.count_disagreement(46975, 46976 * 8) == ""
    # equal counts, one cycle short, and a count in cycles where UI are due, each disagree
    assert "46976" in rtl_bench.count_disagreement(46976, 46976 * 8)
    assert rtl_bench.count_disagreement(46975, 46975 * 8)
    assert rtl_bench.count_disagreement(46975, 46976)
