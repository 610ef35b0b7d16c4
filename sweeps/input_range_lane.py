"""Whole transistor lane at both ends of the optical input range, at every locked corner and its trained code."""

import argparse
import csv
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kaipra.decks import core_source, environment
from kaipra.lane import run_lane
from kaipra.lane_sweep import report
from sweeps.lane_corners import PRINTED as LANE_PRINTED
from sweeps.lane_corners import gain_core, read_logs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "sweeps" / "input_range_lane.toml"
LIMITS = ROOT / "signoff" / "kaipra.limits.toml"
TABLE = ROOT / "doc" / "sweeps" / "input_range_lane.csv"
OUT = ROOT / "build" / "sweeps" / "input_range_lane"
BENCH = "lane_input"
CORNERS = ("tt", "slow", "slow_cold", "fast")
RESPONSIVITY = 0.8

# The photocurrents are the rounded figures that the input-range rows of the specification state.
INPUTS = {
    "low_extinction": {"oma_dbm": -10.0, "extinction_db": 3.0, "i_avg_ua": 120.0, "i_pp_ua": 80.0},
    "overload": {"oma_dbm": -6.0, "extinction_db": 6.0, "i_avg_ua": 168.0, "i_pp_ua": 201.0},
}

PRINTED = LANE_PRINTED | {"i_avg_ua": "i_avg_ua", "i_pp_ua": "i_pp_ua"}
COUNTS = ("bits", "errors", "unknown_bits", "code", "trim_even", "trim_odd")
FIELDS = ["point", "corner", "process", "vdd", "temp", "res_cap", "input", "oma_dbm", "extinction_db", "i_avg_ua",
          "i_pp_ua", "code", "trim_even", "trim_odd", "bits", "errors", "unknown_bits", "eye_height_mv", "energy_pj",
          "source", "failure"]
FIGURES = ["bits", "errors", "unknown_bits", "eye_height_mv", "energy_pj"]


def photocurrents(oma_dbm, extinction_db):
    """Average and peak-to-peak photocurrent in amperes for an OMA and an extinction ratio."""
    oma = 1e-3 * 10 ** (oma_dbm / 10)
    ratio = 10 ** (extinction_db / 10)
    return RESPONSIVITY * oma / 2 * (ratio + 1) / (ratio - 1), RESPONSIVITY * oma


def corner_settings(path=LIMITS):
    corners = {corner["name"]: corner for corner in tomllib.loads(Path(path).read_text()).get("corner", [])}
    if missing := [name for name in CORNERS if name not in corners]:
        raise RuntimeError(f"{path} has no corner {', '.join(missing)}")
    return corners


def points(corners=None):
    corners = corners or corner_settings()
    found = []
    for name in CORNERS:
        corner = corners[name]
        for input_name, light in INPUTS.items():
            found.append({"point": f"{name}_{input_name}", "corner": name, "process": corner["process"],
                          "vdd": corner["vdd"], "temp": corner["temp"], "res_cap": corner.get("res", "nominal"),
                          "input": input_name, **light})
    return found


def parse_trained(words):
    """{corner: (code, trim_even, trim_odd)} from words such as tt:3:8:8."""
    trained = {}
    for word in words:
        match = re.fullmatch(r"(\w+):(\d+):(\d+):(\d+)", word)
        if not match:
            raise ValueError(f"{word!r} is not CORNER:CODE:TRIM_EVEN:TRIM_ODD")
        corner, code, even, odd = match.group(1), *map(int, match.group(2, 3, 4))
        if corner not in CORNERS:
            raise ValueError(f"there is no corner {corner}; there are {', '.join(CORNERS)}")
        if corner in trained:
            raise ValueError(f"{corner} is given twice")
        if not 0 <= code <= 7 or not 0 <= even <= 15 or not 0 <= odd <= 15:
            raise ValueError(f"{word}: bw_code is 0 to 7 and trims are 0 to 15")
        trained[corner] = (code, even, odd)
    return trained


def deck_light(text):
    """Photocurrents in amperes that a lane deck gives optical_path."""
    found = re.findall(r"(?im)^Xpath\s+\S+\s+\S+\s+\S+\s+optical_path\s+i_avg=(\S+)\s+i_pp=(\S+)\s*$", text)
    if len(found) != 1:
        raise RuntimeError("the lane deck gives optical_path no i_avg and i_pp of its own")
    return tuple(float(value) for value in found[0])


def run_point(args):
    """The bench command: one lane transient at this corner's code, trims and input point."""
    light = INPUTS[args.input]
    header, netlist, folder, vdd = environment()
    print(f"note: the gain core is simulated from its {core_source(netlist)}")
    try:
        run = run_lane(folder / "lane_input", header, netlist, vdd, args.code, tuple(args.trims),
                       (light["i_avg_ua"] * 1e-6, light["i_pp_ua"] * 1e-6))
        i_avg, i_pp = deck_light((folder / "lane_input" / "lane.sp").read_text())
    except (RuntimeError, ValueError) as error:
        print(f"note: the input-range lane failed: {error}")
        return 1

    report(run, (i_avg, i_pp))
    return 0


def simulate(point, trained, out):
    """signoff sim of one point in its own folder; returns a failure text, or an empty string."""
    code, even, odd = trained[point["corner"]]
    folder = out / point["point"]
    command = ["signoff", "sim", str(CONFIG), BENCH, "--corner", point["corner"], "-j", "1", "--out", str(folder),
               "-D", f"code={code}", "-D", f"trim_even={even}", "-D", f"trim_odd={odd}", "-D", f"input={point['input']}"]
    print(" ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{point['point']}.log").write_text(done.stdout + done.stderr)
    # signoff sim also exits 1 when a point misses a row, which is a result and not a failed run
    return "" if done.returncode == 0 else f"signoff sim exited {done.returncode}"


def point_figures(out, point):
    """What the point's run printed, by table column, or the reason there is nothing."""
    try:
        found = read_logs(out / point["point"] / "spec" / BENCH, [point["corner"]], PRINTED)
    except RuntimeError as error:
        return {}, str(error)
    return found.get(point["corner"], {}), ""


def table_row(point, trained, figures, source, failure=""):
    """One row of the table; failure says why the run may have left nothing, and goes only into a row without bits."""
    code, even, odd = trained[point["corner"]]
    asked = {"code": code, "trim_even": even, "trim_odd": odd, "i_avg_ua": point["i_avg_ua"],
             "i_pp_ua": point["i_pp_ua"]}
    row = {**point, **asked}
    for column, value in figures.items():
        row[column] = int(value) if column in COUNTS else value
    row["source"] = source
    problems = [f"ran with {name} {row[name]}, not {value}" for name, value in asked.items() if row[name] != value]
    if "bits" not in figures or "errors" not in figures:
        log = f"{point['point']}/spec/{BENCH}/{point['corner']}/command.log"
        problems += [f"the run printed no bits or errors; see {log}", failure]
    row["failure"] = "; ".join(filter(None, problems))
    return row


def write_table(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by: {command}\n")
        writer = csv.DictWriter(stream, fieldnames=FIELDS, restval="", extrasaction="raise")
        writer.writeheader()
        writer.writerows(rows)


def read_table(path):
    """The rows of a written table, with numbers as numbers; a garbled table is refused."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"no table {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by: "):
        raise RuntimeError(f"{path} does not name the command that made it")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != FIELDS:
        raise RuntimeError(f"{path} has the columns {reader.fieldnames}, not {FIELDS}")
    known = {point["point"] for point in points()}
    rows = []
    for entry in reader:
        if None in entry or None in entry.values():
            raise RuntimeError(f"{path}: the row {entry.get('point')} has {'more' if None in entry else 'fewer'} "
                               f"cells than columns")
        if entry["point"] not in known:
            raise RuntimeError(f"{path}: there is no point {entry['point']!r}")
        row = dict(entry)
        for column in ("vdd", "temp", "oma_dbm", "extinction_db", "i_avg_ua", "i_pp_ua", "code", "trim_even",
                       "trim_odd", *FIGURES):
            if entry[column] == "":
                if column in FIGURES and entry["failure"]:
                    continue
                raise RuntimeError(f"{path}: {entry['point']} has no {column}, and no failure says why")
            try:
                value = float(entry[column])
            except ValueError:
                raise RuntimeError(f"{path}: {entry['point']} has {column} {entry[column]!r}") from None
            if not math.isfinite(value) or column in COUNTS and value != int(value):
                raise RuntimeError(f"{path}: {entry['point']} has {column} {entry[column]!r}")
            row[column] = int(value) if column in COUNTS else value
        rows.append(row)
    if len({row["point"] for row in rows}) != len(rows):
        raise RuntimeError(f"{path} holds a point twice")
    return rows


def run(args):
    known = {point["point"]: point for point in points()}
    corners = args.corner.split(",") if args.corner else list(CORNERS)
    inputs = args.input.split(",") if args.input else list(INPUTS)
    if unknown := [name for name in corners if name not in CORNERS] + [name for name in inputs if name not in INPUTS]:
        raise SystemExit(f"input_range_lane: no corner or input point {', '.join(unknown)}")
    try:
        trained = parse_trained(args.trained)
    except ValueError as error:
        raise SystemExit(f"input_range_lane: {error}") from None
    if missing := [name for name in corners if name not in trained]:
        raise SystemExit(f"input_range_lane: --trained gives no code and trims for {', '.join(missing)}")
    chosen = [point for point in known.values() if point["corner"] in corners and point["input"] in inputs]

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failures = {}
    if args.mode == "run":
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            failures = dict(zip([point["point"] for point in chosen],
                                pool.map(lambda point: simulate(point, trained, out), chosen)))

    rows = []
    for point in chosen:
        figures, unread = point_figures(out, point)
        source = gain_core(out / point["point"] / "spec" / BENCH / point["corner"])
        failure = "; ".join(filter(None, [failures.get(point["point"], ""), unread]))
        rows.append(table_row(point, trained, figures, source, failure))

    generator = f"python3 -m sweeps.input_range_lane {args.mode} --trained {' '.join(args.trained)}"
    if args.mode == "run":
        generator += f" -j {args.jobs}"
    for flag, value, default in (("--corner", args.corner, ""), ("--input", args.input, ""),
                                 ("--out", args.out, str(OUT)), ("--table", args.table, str(TABLE))):
        if value != default:
            generator += f" {flag} {value}"
    write_table(args.table, rows, generator)
    for row in rows:
        print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS))
    return 1 if any(row["failure"] for row in rows) else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("run", "table", "point"),
                        help="run: the sweep and its table; table: the table of a finished sweep; "
                             "point: one lane run, as signoff's bench command")
    parser.add_argument("--trained", nargs="+", default=[], metavar="CORNER:CODE:EVEN:ODD",
                        help="the code and trims that training selected at each corner, such as tt:3:8:8")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="points at once, one ngspice run each")
    parser.add_argument("--corner", default="", help="only these corners, with commas between them")
    parser.add_argument("--input", default="", help="only these input points; for point, the one to run")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--code", type=int, help="point: bw_code")
    parser.add_argument("--trims", type=int, nargs=2, metavar=("EVEN", "ODD"), help="point: phase-trim codes")
    args = parser.parse_args(argv)
    if args.mode == "point":
        if args.input not in INPUTS or args.code is None or args.trims is None:
            parser.error(f"point takes --code, --trims and --input, one of {', '.join(INPUTS)}")
        if not 0 <= args.code <= 7 or not all(0 <= trim <= 15 for trim in args.trims):
            parser.error("bw_code is 0 to 7 and trims are 0 to 15")
        return run_point(args)
    if not 1 <= args.jobs <= 4:
        parser.error("jobs is 1 to 4")
    return run(args)


if __name__ == "__main__":
    sys.exit(main())
