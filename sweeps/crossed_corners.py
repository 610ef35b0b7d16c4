#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossed corners of sweeps/crossed_corners.toml and tabulates them."""

import argparse
import csv
import hashlib
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossed_corners.toml"

CORNERS = ["slow_cold", "fast_hot_low_supply", "slow_low_rc_cold", "slow_low_rc_hot",
           "fast_high_rc_cold", "fast_high_rc_hot"]
BENCHES = ["frontend_ac", "code_span", "frontend_noise", "phase_trim", "slicer_decision", "slicer_offset"]

# Figures that signoff does not judge here: slicer_decision holds no row, and the offset row needs mismatch
# samples, which this sweep leaves out. The decision times are the deck's raw measures (seconds), because
# they are printed even when the deck rejects a decision that lands after the clock's high phase.
PRINTED = {
    "frontend_ac": [("power_mw", "mW")],
    "code_span": [("vcm_code0", "V"), ("vcm_code7", "V"), ("bw_ghz_code0", "GHz"), ("power_mw_code0", "mW"),
                  ("power_mw_code7", "mW")],
    "slicer_decision": [("vcm", "V"), ("decision_up", "s"), ("decision_down", "s"), ("decision_ps", "ps")],
    "slicer_offset": [("vcm_code7", "V"), ("vcm_code0", "V"), ("offset_code7_mv", "mV"), ("offset_code0_mv", "mV")],
}

TRACKED = ["cells/kp_clock_trim.spice", "cells/kp_slicer.spice", "build/gds/kp_gain_core.gds"]

COLUMNS = ["corner", "process", "vdd", "temp", "res", "cap", "bench", "run", "figure", "value", "unit", "limit",
           "status"]


def load_config():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    specs = list(config.get("spec", []))
    for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        included = tomllib.loads((ROOT / name).read_text())
        corners.update({corner["name"]: corner for corner in included.get("corner", [])})
        specs += included.get("spec", [])
    return corners, specs


def digest(path):
    return hashlib.md5((ROOT / path).read_bytes()).hexdigest()


def simulate(corner, out, decks):
    folder = out / corner
    command = ["signoff", "sim", CONFIG, *BENCHES, "-D", f"decks={decks}", "--corner", corner, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    print(" ".join(command), flush=True)
    sources = TRACKED + [f"{decks}/{bench}.sp" for bench in BENCHES]
    (out / f"{corner}.sources").write_text(", ".join(f"{path} md5 {digest(path)}" for path in sources) + "\n")

    # signoff sim exits 1 when a row is missed, so only a missing table counts as a sweep that did not run
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}.log").write_text(result.stdout + result.stderr)
    if not (folder / "spec" / "table.md").is_file():
        sys.exit(f"crossed_corners: signoff sim left no table at {corner}; see {out / corner}.log")


def read_table(folder):
    status = {}
    for line in (folder / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    values = {}
    with open(folder / "spec" / "values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            values[row["row"]] = row
    return status, values


def bench_runs(log, corner):
    runs = {}
    for line in log.read_text().splitlines():
        for bench in BENCHES:
            prefix = f"{bench} {corner}: "
            if line.startswith(prefix):
                message = line[len(prefix):]
                failed = "ngspice:" in message or "=" not in message
                runs[bench] = "failed: " + message.split("; see ")[0] if failed else "ran"
    return runs


def printed_figures(log, names):
    figures = {}
    if log.is_file():
        for line in log.read_text().splitlines():
            name, equals, value = line.partition(" = ")
            if equals and name.strip() in names:
                figures[name.strip()] = value.split()[0] if value.split() else ""
    return figures


def limit_text(spec):
    parts = [f"min {spec['min']}" if "min" in spec else "", f"max {spec['max']}" if "max" in spec else ""]
    return " ".join(part for part in parts if part)


def tabulate(out, corners, specs):
    rows = []
    for corner in CORNERS:
        setting = corners[corner]
        folder = out / corner
        status, values = read_table(folder)
        runs = bench_runs(out / f"{corner}.log", corner)
        where = [corner, setting["process"], setting["vdd"], setting["temp"], setting.get("res", "nominal"),
                 setting.get("cap", "nominal")]

        for bench in BENCHES:
            run = runs.get(bench, "no report")

            # rows of the specification, as signoff judged them
            for spec in specs:
                if spec["figure"].split(".")[0] != bench or "samples" in spec:
                    continue
                value = values.get(spec["name"], {})
                rows.append(where + [bench, run, spec["name"], value.get("value", ""), spec.get("unit", ""),
                                     limit_text(spec), status.get(spec["about"], "not in table")])

            # figures that no row judges here
            printed = PRINTED.get(bench, [])
            figures = printed_figures(folder / "spec" / bench / corner / "run.log", [name for name, _ in printed])
            for name, unit in printed:
                judged = [spec for spec in specs if spec["figure"] == f"{bench}.{name}"]
                rows.append(where + [bench, run, name, figures.get(name, ""), unit,
                                     limit_text(judged[0]) if judged else "", "printed, not judged"])
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sweeps/crossed_corners", help="folder for signoff's runs")
    parser.add_argument("--table", default="doc/sweeps/crossed_corners.csv")
    parser.add_argument("--decks", default="benches",
                        help="folder holding the bench decks; signoff resolves their ../cells includes from it")
    parser.add_argument("--tabulate-only", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args()

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    corners, specs = load_config()

    if not arguments.tabulate_only:
        for corner in CORNERS:
            simulate(corner, out, arguments.decks)

    rows = tabulate(out, corners, specs)

    # Other work can change a cell between corners, so each corner keeps the digests that it ran with.
    sources = {corner: (out / f"{corner}.sources").read_text().strip() for corner in CORNERS}
    if len(set(sources.values())) == 1:
        tracked = [sources[CORNERS[0]]]
    else:
        tracked = [f"{corner}: {text}" for corner, text in sources.items()]
    table = ROOT / arguments.table
    table.parent.mkdir(parents=True, exist_ok=True)
    with open(table, "w", newline="") as handle:
        handle.write(f"# generated by '{' '.join(['python3', 'sweeps/crossed_corners.py', *sys.argv[1:]])}'\n")
        for line in tracked:
            handle.write(f"# {line}\n")
        handle.write("# gain core from its extracted layout, every other cell from its schematic; signoff's status "
                     "says schematic wherever a bench holds any schematic cell\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    print(f"crossed_corners: {len(rows)} figures in {arguments.table}")


if __name__ == "__main__":
    main()
