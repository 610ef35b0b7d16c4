#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossed corners of sweeps/crossed_corners.toml and tabulates them."""

import argparse
import csv
import hashlib
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/crossed_corners.toml"
PROJECT = "signoff/kaipra.toml"

CORNERS = ["slow_cold", "fast_hot_low_supply", "slow_low_rc_cold", "slow_low_rc_hot",
           "fast_high_rc_cold", "fast_high_rc_hot", "sf_cold_low_supply", "sf_hot_low_supply",
           "fs_cold_low_supply", "fs_hot_low_supply"]
BENCHES = ["frontend_ac", "code_span", "frontend_noise", "wander", "input_range", "phase_trim", "slicer_decision",
           "slicer_offset"]

# Figures that signoff does not judge here: slicer_decision holds no row, and the offset row needs mismatch
# samples, which this sweep leaves out. The decision times are the deck's raw measures (seconds), because
# they are printed even when the deck rejects a decision that lands after the clock's high phase.
PRINTED = {
    "frontend_ac": [("power_mw", "mW")],
    "code_span": [("vcm_code0", "V"), ("vcm_code7", "V"), ("bw_ghz_code0", "GHz"), ("power_mw_code0", "mW"),
                  ("power_mw_code7", "mW")],
    "wander": [("swing_mv", "mV"), ("wander_ones_pct", "%"), ("wander_zeros_pct", "%"),
               ("residual_code7_pct", "%"), ("residual_code0_pct", "%")],
    "input_range": [("pwd_low_er_ui", "UI"), ("pwd_overload_ui", "UI"), ("residual_low_er_pct", "%"),
                    ("residual_overload_pct", "%")],
    "slicer_decision": [("vcm", "V"), ("decision_up", "s"), ("decision_down", "s"), ("decision_ps", "ps")],
    "slicer_offset": [("vcm_code7", "V"), ("vcm_code0", "V"), ("offset_code7_mv", "mV"), ("offset_code0_mv", "mV")],
}

GAIN_CORE_LAYOUT = "build/gds/kp_gain_core.gds"

COLUMNS = ["corner", "process", "vdd", "temp", "res", "cap", "bench", "run", "figure", "value", "unit", "limit",
           "status"]


def load_config(decks="benches"):
    """Corners by name, rows of the specification, and each bench's deck path with $decks set to decks."""
    config = tomllib.loads((ROOT / CONFIG).read_text())
    corners = {corner["name"]: corner for corner in config.get("corner", [])}
    specs = list(config.get("spec", []))
    for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        included = tomllib.loads((ROOT / name).read_text())
        corners.update({corner["name"]: corner for corner in included.get("corner", [])})
        specs += included.get("spec", [])
    paths = {bench["name"]: bench["deck"].replace("$decks", decks) for bench in config.get("bench", [])}
    return corners, specs, paths


def bench_drift(benches, project=PROJECT):
    """How this sweep's benches differ from the project's configuration, deck folder and time-out aside."""
    ours = {bench["name"]: bench for bench in tomllib.loads((ROOT / CONFIG).read_text()).get("bench", [])}
    theirs = {bench["name"]: bench for bench in tomllib.loads((ROOT / project).read_text()).get("bench", [])}
    drift = []
    for name in benches:
        if name not in theirs:
            drift.append(f"{project} has no bench {name}")
            continue
        mine = {**ours[name], "deck": ours[name].get("deck", "").replace("$decks/", "benches/")}
        keys = sorted(key for key in set(mine) | set(theirs[name])
                      if key != "minutes" and mine.get(key) != theirs[name].get(key))
        if keys:
            drift.append(f"bench {name} differs from {project} in {', '.join(keys)}")
    return drift


def missing_decks(paths, benches):
    """Benches among these whose deck is not there, with the path that was looked for."""
    return {bench: paths[bench] for bench in benches if not (ROOT / paths[bench]).is_file()}


def digest(path):
    return hashlib.md5((ROOT / path).read_bytes()).hexdigest()


def included_files(deck, found=None):
    """The project's files that a deck includes, and what they include in turn, as paths from the root."""
    found = [] if found is None else found
    for match in re.finditer(r"""(?im)^\.include\s+['"]?([^'"\s]+)""", (ROOT / deck).read_text()):
        path = ((ROOT / deck).parent / match.group(1)).resolve()
        if not path.is_file() or ROOT.resolve() not in path.parents:
            continue
        relative = path.relative_to(ROOT.resolve()).as_posix()
        if relative not in found:
            found.append(relative)
            included_files(relative, found)
    return found


def sources(paths, benches):
    """Every file that the chosen benches read: the decks and what they include, the library's schematics, which
    signoff supplies by name, and the gain core's layout."""
    library = tomllib.loads((ROOT / CONFIG).read_text())["library"]
    files = []
    for bench in benches:
        files += [paths[bench], *included_files(paths[bench])]
    files += [library["schematic"].replace("{cell}", cell) for cell in library["cells"]]
    return list(dict.fromkeys(files + [GAIN_CORE_LAYOUT]))


def simulate(corner, out, decks, benches, paths, bench_jobs=1):
    """One corner's signoff sim, bench_jobs benches at once; returns why it left no table, or an empty string."""
    folder = out / corner
    command = ["signoff", "sim", CONFIG, *benches, "-D", f"decks={decks}", "--corner", corner, "--samples", "0",
               "-j", str(bench_jobs), "--out", str(folder)]
    print(" ".join(command), flush=True)
    (out / f"{corner}.sources").write_text(", ".join(f"{path} md5 {digest(path)}"
                                                     for path in sources(paths, benches)) + "\n")

    # signoff sim exits 1 when a row is missed, so only a missing table counts as a corner that did not run
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}.log").write_text(result.stdout + result.stderr)
    if not (folder / "spec" / "table.md").is_file():
        return f"signoff sim exited {result.returncode} and left no table; see {out / corner}.log"
    return ""


def run_corners(corners, jobs, one):
    """one(corner) for every corner, jobs at a time; returns {corner: what one returned} in the given order."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = dict(zip(corners, pool.map(one, corners)))
    return {corner: found[corner] for corner in corners}


def table_cells(line):
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def read_table(folder):
    """Status by row description from signoff's table.md, and the values by row name from its values.csv."""
    table, values_csv = folder / "spec" / "table.md", folder / "spec" / "values.csv"
    if not table.is_file() or not values_csv.is_file():
        raise RuntimeError(f"no table.md or values.csv in {folder / 'spec'}")
    lines = table.read_text().splitlines()
    if len(lines) < 2 or table_cells(lines[0]) != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest",
                                                   "Status"]:
        raise RuntimeError(f"{table} does not start with signoff's header")
    status = {}
    for line in lines[2:]:
        cells = table_cells(line)
        if len(cells) != 8:
            raise RuntimeError(f"{table}: {line!r} has {len(cells)} columns, not 8")
        if cells[0] in status:
            raise RuntimeError(f"{table} describes two rows as {cells[0]!r}")
        status[cells[0]] = cells[7]

    values = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RuntimeError(f"{values_csv} has no row, where and value columns")
        for row in reader:
            if row["row"] in values:
                raise RuntimeError(f"{values_csv} holds {row['row']} twice at one corner")
            values[row["row"]] = row
    return status, values


def bench_runs(log, corner, benches):
    """What signoff sim said of each bench's run at this corner: ran, or failed with its reason."""
    runs = {}
    if not log.is_file():
        return runs
    for line in log.read_text().splitlines():
        for bench in benches:
            prefix = f"{bench} {corner}: "
            if line.startswith(prefix):
                # a run that printed figures is summarised as name=value pairs, and anything else is its fault
                message = line[len(prefix):]
                failed = not re.match(r"[\w.]+=\S", message)
                runs[bench] = "failed: " + message.split("; see ")[0] if failed else "ran"
    return runs


def printed_figures(folder, names):
    """Figures that a run printed, from the deck's run.log and then its post script's post.log."""
    figures = {}
    for log in (folder / "run.log", folder / "post.log"):
        if log.is_file():
            for line in log.read_text().splitlines():
                name, equals, value = line.partition(" = ")
                if equals and name.strip() in names:
                    figures[name.strip()] = value.split()[0] if value.split() else ""
    return figures


def limit_text(spec):
    parts = [f"min {spec['min']}" if "min" in spec else "", f"max {spec['max']}" if "max" in spec else ""]
    return " ".join(part for part in parts if part)


def tabulate(out, corners, specs, chosen=CORNERS, benches=BENCHES, failures=None):
    """Rows of the table for the chosen corners and benches.

    A corner whose run left no table still gets every row, with its failure in the run column and no value.
    """
    failures = failures or {}
    rows = []
    for corner in chosen:
        setting = corners[corner]
        folder = out / corner
        where = [corner, setting["process"], setting["vdd"], setting["temp"], setting.get("res", "nominal"),
                 setting.get("cap", "nominal")]
        if failures.get(corner) or not (folder / "spec" / "table.md").is_file():
            status, values = {}, {}
            runs = dict.fromkeys(benches, "failed: " + (failures.get(corner) or "signoff sim left no table"))
        else:
            status, values = read_table(folder)
            runs = bench_runs(out / f"{corner}.log", corner, benches)

        for bench in benches:
            run = runs.get(bench, "no report")

            # rows of the specification, as signoff judged them
            for spec in specs:
                if spec["figure"].split(".")[0] != bench or "samples" in spec:
                    continue
                value = values.get(spec["name"], {})
                judged = status.get(spec.get("about") or spec["name"], "not in table")
                rows.append(where + [bench, run, spec["name"], value.get("value", ""), spec.get("unit", ""),
                                     limit_text(spec), judged])

            # figures that no row judges here
            printed = PRINTED.get(bench, [])
            figures = printed_figures(folder / "spec" / bench / corner, [name for name, _ in printed])
            for name, unit in printed:
                judged = [spec for spec in specs if spec["figure"] == f"{bench}.{name}"]
                rows.append(where + [bench, run, name, figures.get(name, ""), unit,
                                     limit_text(judged[0]) if judged else "", "printed, not judged"])
    return rows


def write_table(path, rows, command, tracked):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by '{command}'\n")
        for line in tracked:
            handle.write(f"# {line}\n")
        handle.write("# gain core from its extracted layout, every other cell from its schematic; signoff's status "
                     "says schematic wherever a bench holds any schematic cell\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)


def choose(text, known, what):
    names = text.split(",") if text else list(known)
    if unknown := [name for name in names if name not in known]:
        raise SystemExit(f"crossed_corners: no {what} {', '.join(unknown)}; there are {', '.join(known)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sweeps/crossed_corners", help="folder for signoff's runs")
    parser.add_argument("--table", default="doc/sweeps/crossed_corners.csv")
    parser.add_argument("--decks", default="benches",
                        help="folder holding the bench decks; signoff resolves their ../cells includes from it")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="corners at once, one ngspice run each")
    parser.add_argument("--bench-jobs", type=int, default=1,
                        help="benches at once within a corner, one ngspice run each")
    parser.add_argument("--corners", default="", help="only these corners, with commas between them")
    parser.add_argument("--benches", default="", help="only these benches, with commas between them")
    parser.add_argument("--tabulate-only", action="store_true", help="read the runs already in --out")
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 4:
        parser.error("jobs is 1 to 4")
    if not 1 <= arguments.bench_jobs <= 2:
        parser.error("bench-jobs is 1 or 2")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    corners, specs, paths = load_config(arguments.decks)
    if set(paths) != set(BENCHES):
        raise SystemExit(f"crossed_corners: {CONFIG} configures {', '.join(sorted(paths))}, and the script "
                         f"tabulates {', '.join(sorted(BENCHES))}")
    chosen = choose(arguments.corners, CORNERS, "corner")
    benches = choose(arguments.benches, BENCHES, "bench")

    failures = {}
    if not arguments.tabulate_only:
        # A configured bench without its deck would make signoff refuse the whole corner, so stop before any run.
        if missing := missing_decks(paths, benches):
            raise SystemExit("crossed_corners: no deck for " + ", ".join(f"{bench} ({path})" for bench, path in
                                                                          missing.items())
                             + "; build it, or leave the bench out with --benches")

        # A bench run without the project's post script or may_fail would print other figures than sign-off's.
        if drift := bench_drift(benches):
            raise SystemExit(f"crossed_corners: {'; '.join(drift)}; make {CONFIG} match it")

        failures = run_corners(chosen, arguments.jobs,
                               lambda corner: simulate(corner, out, arguments.decks, benches, paths,
                                                        arguments.bench_jobs))

    try:
        rows = tabulate(out, corners, specs, chosen, benches, failures)
    except RuntimeError as error:
        raise SystemExit(f"crossed_corners: {error}") from None

    # Other work can change a cell between corners, so each corner keeps the digests that it ran with.
    digests = {}
    for corner in chosen:
        record = out / f"{corner}.sources"
        digests[corner] = record.read_text().strip() if record.is_file() else "no record of the sources"
    if len(set(digests.values())) == 1:
        tracked = [digests[chosen[0]]]
    else:
        tracked = [f"{corner}: {text}" for corner, text in digests.items()]
    command = " ".join(["python3", "sweeps/crossed_corners.py", *(sys.argv[1:] if argv is None else argv)])
    write_table(ROOT / arguments.table, rows, command, tracked)
    print(f"crossed_corners: {len(rows)} figures in {arguments.table}")

    failed = {corner: failures.get(corner) or "signoff sim left no table" for corner in chosen
              if failures.get(corner) or not (out / corner / "spec" / "table.md").is_file()}
    for corner, reason in failed.items():
        print(f"crossed_corners: {corner}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
