"""Flow bench: kp_logic through ORFS on sky130hd, then slack per corner and the routed design's figures
(python3 -m kaipra.flow_bench)."""

import argparse
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
SECTIONS = ("setup", "hold", "electrical", "end")

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^\s*Path Type:\s*(max|min)\s*$")


class BenchError(Exception):
    pass


def split_sections(text, source):
    """Sections of a corner report, keyed by the '== NAME' marker lines that corner_timing.tcl writes."""
    sections = {}
    name = None
    for line in text.splitlines():
        if line.startswith("== "):
            name = line[3:].strip()
            if name in sections:
                raise BenchError(f"{source}: section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} section, so the timing run stopped early")
    return sections


def worst_slack(lines, path_type, source):
    """Least slack over every path group that report_checks listed for one path type, in ns."""
    slacks = []
    current = None
    for line in lines:
        match = PATH_TYPE.match(line)
        if match:
            current = match.group(1)
            continue
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise BenchError(f"{source}: unreadable slack line '{line.strip()}'")
            if current != path_type:
                raise BenchError(f"{source}: slack of a {current} path in the {path_type} section")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise BenchError(f"{source}: slack {slack} is marked {match.group(2)}")
            slacks.append(slack)
            current = None
    if not slacks:
        raise BenchError(f"{source}: no {path_type} path was timed")
    return min(slacks)


def electrical_violations(lines):
    """Count of slew, capacitance and fanout violators; report_check_types -violators lists nothing when clean."""
    return sum(1 for line in lines if re.search(r"\(VIOLATED\)\s*$", line))


def read_corner(path):
    """{setup, hold, electrical} figures of one corner's report."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no timing report {path}")
    sections = split_sections(path.read_text(), path.name)
    return {
        "setup": worst_slack(sections["setup"], "max", f"{path.name} setup"),
        "hold": worst_slack(sections["hold"], "min", f"{path.name} hold"),
        "electrical": electrical_violations(sections["electrical"]),
    }


def read_route_violations(path):
    """Violations left by the detailed router, from the last count it printed in its log."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no detailed routing log {path}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path.read_text())
    if not counts:
        raise BenchError(f"{path.name}: no violation count from the detailed router")
    return int(counts[-1])


def read_metrics(path, keys):
    """Named figures from the flow's final metrics; every one must be a finite number."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no metrics file {path}")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BenchError(f"{path.name} is unreadable: {error}") from None
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise BenchError(f"{path.name}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path.name}: {key} is {value!r}, not a number")
        figures[name] = float(value)
    return figures


def read_power(path, corners=CORNERS):
    """{corner: total power in W} from the 'Corner:' blocks of report_power in the flow's final report."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no final report {path}")
    power = {}
    corner = None
    for line in path.read_text().splitlines():
        match = re.match(r"^Corner:\s*(\S+)\s*$", line)
        if match:
            corner = match.group(1)
            continue
        if line.startswith("Startpoint"):
            corner = None
        elif corner is not None and line.startswith("Total"):
            fields = line.split()
            try:
                power[corner] = float(fields[4])
            except (IndexError, ValueError):
                raise BenchError(f"{path.name}: unreadable power line '{line.strip()}'") from None
            corner = None
    missing = [corner for corner in corners if corner not in power]
    if missing:
        raise BenchError(f"{path.name}: no power at {', '.join(missing)}")
    return power


def read_flow_time(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no flow time {path}: the flow did not finish")
    match = re.fullmatch(r"flow_seconds (\d+)\s*", path.read_text())
    if not match:
        raise BenchError(f"{path.name}: unreadable")
    return int(match.group(1))


METRICS = {
    "core_area_um2": "finish__design__core__area",
    "standard_cells": "finish__design__instance__count__stdcell",
}


def figures(work=None):
    work = Path(work) if work else WORK
    lines = []
    for corner in CORNERS:
        timing = read_corner(work / f"timing_{corner}.rpt")
        lines += [f"setup_slack_{corner}_ns = {timing['setup']:.4f}",
                  f"hold_slack_{corner}_ns = {timing['hold']:.4f}",
                  f"electrical_violations_{corner} = {timing['electrical']}"]
    logs = work / "logs" / "sky130hd" / "kp_logic" / "base"
    lines.append(f"route_violations = {read_route_violations(logs / '5_2_route.log')}")
    metrics = read_metrics(logs / "6_report.json", METRICS)
    power = read_power(work / "reports" / "sky130hd" / "kp_logic" / "base" / "6_finish.rpt")
    lines += [f"core_area_um2 = {metrics['core_area_um2']:.1f}",
              f"standard_cells = {metrics['standard_cells']:.0f}",
              *(f"power_{corner}_mw = {power[corner] * 1e3:.3f}" for corner in CORNERS),
              f"flow_seconds = {read_flow_time(work / 'flow_time.txt')}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read a finished run in build/flow instead of starting the flow")
    args = parser.parse_args(argv)

    if not args.reports_only:
        flow = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (WORK / "bench_flow.log").parent.mkdir(parents=True, exist_ok=True)
        (WORK / "bench_flow.log").write_text(flow.stdout)
        if flow.returncode != 0:
            tail = "\n".join(flow.stdout.splitlines()[-20:])
            print(tail, file=sys.stderr)
            print(f"note: flow/run.sh failed with exit {flow.returncode}, log in build/flow/bench_flow.log")
            return 1

    try:
        lines = figures()
    except BenchError as error:
        print(f"note: {error}")
        return 1
    print("note: slack is OpenSTA on the routed design with one Liberty and the flow's own SPEF, 5% derate")
    print("note: power is the flow's vectorless estimate on the routed design")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
