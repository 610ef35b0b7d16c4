import json
import shutil

import pytest

from kaipra import flow_bench
from kaipra.flow_bench import BenchError, read_corner, read_metrics, read_power, read_route_violations

CASES = flow_bench.ROOT / "tests" / "cases"


@pytest.mark.parametrize("name", ["flow_timing_two_groups.txt", "flow_timing_two_groups_swapped.txt"])
def test_corner_takes_the_worst_group_in_either_order(name):
    timing = read_corner(CASES / name)
    assert timing["setup"] == pytest.approx(0.5262, abs=1e-6)
    assert timing["hold"] == pytest.approx(-0.0420, abs=1e-6)
    assert timing["electrical"] == 1


def test_missing_hold_section_fails():
    with pytest.raises(BenchError, match="hold"):
        read_corner(CASES / "flow_timing_no_hold.txt")


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="unreadable slack"):
        read_corner(CASES / "flow_timing_garbled.txt")


def test_missing_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no timing report"):
        read_corner(tmp_path / "timing_slow.rpt")


def test_slack_sign_must_match_its_verdict(tmp_path):
    text = (CASES / "flow_timing_two_groups.txt").read_text()
    path = tmp_path / "timing_slow.rpt"
    path.write_text(text.replace("0.5262   slack (MET)", "-0.5262   slack (MET)"))
    with pytest.raises(BenchError, match="marked MET"):
        read_corner(path)


def test_route_violations_are_the_last_count():
    assert read_route_violations(CASES / "flow_route.log") == 2


def test_route_log_without_a_count_fails():
    with pytest.raises(BenchError, match="no violation count"):
        read_route_violations(CASES / "flow_route_no_count.log")


def test_metrics_known_answer():
    figures = read_metrics(CASES / "flow_metrics.json", flow_bench.METRICS)
    assert figures == {"core_area_um2": pytest.approx(52340.5), "standard_cells": 4712}


@pytest.mark.parametrize("change", [{"finish__design__instance__count__stdcell": "N/A"},
                                    {"finish__design__core__area": None}])
def test_metrics_not_a_number_fail(tmp_path, change):
    metrics = json.loads((CASES / "flow_metrics.json").read_text())
    metrics.update(change)
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(BenchError, match="not a number"):
        read_metrics(path, flow_bench.METRICS)


def test_metrics_missing_key_fails(tmp_path):
    metrics = json.loads((CASES / "flow_metrics.json").read_text())
    del metrics["finish__design__instance__count__stdcell"]
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(BenchError, match="no finish__design__instance__count__stdcell"):
        read_metrics(path, flow_bench.METRICS)


def test_power_per_corner():
    power = read_power(CASES / "flow_finish_power.rpt")
    assert power["slow"] == pytest.approx(8.66e-3)
    assert power["fast"] == pytest.approx(1.27e-2)


def test_power_missing_corner_fails():
    with pytest.raises(BenchError, match="no power at fast"):
        read_power(CASES / "flow_finish_power_one_corner.rpt")


def test_power_garbled_total_fails(tmp_path):
    path = tmp_path / "6_finish.rpt"
    path.write_text((CASES / "flow_finish_power.rpt").read_text().replace("8.66e-03", "8.66e-0x"))
    with pytest.raises(BenchError, match="unreadable power"):
        read_power(path)


def finished_run(tmp_path):
    """A build/flow tree holding the case files where the flow leaves its reports."""
    logs = tmp_path / "logs" / "sky130hd" / "kp_logic" / "base"
    logs.mkdir(parents=True)
    reports = tmp_path / "reports" / "sky130hd" / "kp_logic" / "base"
    reports.mkdir(parents=True)
    shutil.copy(CASES / "flow_finish_power.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_timing_two_groups.txt", tmp_path / "timing_slow.rpt")
    shutil.copy(CASES / "flow_timing_two_groups_swapped.txt", tmp_path / "timing_fast.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_metrics.json", logs / "6_report.json")
    (tmp_path / "flow_time.txt").write_text("flow_seconds 312\n")
    return tmp_path


def test_figures_of_a_finished_run(tmp_path):
    lines = flow_bench.figures(finished_run(tmp_path))
    assert "setup_slack_slow_ns = 0.5262" in lines
    assert "hold_slack_fast_ns = -0.0420" in lines
    assert "route_violations = 2" in lines
    assert "standard_cells = 4712" in lines
    assert "power_slow_mw = 8.660" in lines and "power_fast_mw = 12.700" in lines
    assert all(" = " in line and "note" not in line for line in lines)
    for line in lines:
        float(line.split(" = ")[1])


def test_figures_fail_without_the_fast_report(tmp_path):
    work = finished_run(tmp_path)
    (work / "timing_fast.rpt").unlink()
    with pytest.raises(BenchError, match="timing_fast"):
        flow_bench.figures(work)


def test_unfinished_flow_fails(tmp_path):
    work = finished_run(tmp_path)
    (work / "flow_time.txt").unlink()
    with pytest.raises(BenchError, match="did not finish"):
        flow_bench.figures(work)


def test_bench_exits_non_zero_on_an_empty_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow_bench, "WORK", tmp_path)
    assert flow_bench.main(["--reports-only"]) == 1
    output = capsys.readouterr().out
    assert output.startswith("note: no timing report")
    assert " = " not in output
