"""Phase-trim rows against the side of the trim MIM unit, at every corner."""

import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "sweeps" / "trim_unit.csv"
OUT = ROOT / "build" / "sweeps" / "trim_unit"
BENCH = ROOT / "benches" / "phase_trim.sp"
BENCH_ENTRY = 'deck = "benches/phase_trim.sp"'
UNITS = (3.0, 4.0, 5.0, 6.0)
CORNERS = ("tt", "slow", "slow_cold", "fast")
STEP_MAX_PS = 10.0
RANGE_MIN_PS = 60.0
ALL_CORNERS = "all"

# figure name in the table, row name in signoff's values.csv
ROWS = {"step_max_ps": "trim_step", "range_ps": "trim_range", "monotonic": "trim_monotonic"}
FIELDS = ["unit_um", "corner", "step_max_ps", "range_ps", "monotonic", "meets", "failure"]


# The bench's trim cells take the cell's default unit, and the stand-in cell of the bench's own tests has no
# unit parameter, so the sweep runs a copy of the bench that passes trim_unit on to every trim cell.
def deck_text(bench):
    """The phase_trim deck with a trim_unit parameter that reaches every kp_clock_trim."""
    lines = bench.splitlines()
    supply = [number for number, line in enumerate(lines) if re.match(r"\.param vdd=", line)]
    if len(supply) != 1:
        raise RuntimeError("the phase_trim bench has no single .param vdd line")
    found = 0
    for number, line in enumerate(lines):
        if re.match(r"X\S+ .* kp_clock_trim$", line, re.IGNORECASE):
            lines[number] = line + " trim_unit={trim_unit}"
            found += 1
    if found == 0:
        raise RuntimeError("the phase_trim bench instantiates no kp_clock_trim")
    lines.insert(supply[0] + 1, ".param trim_unit=4")
    return "\n".join(lines) + "\n"


def config_text(base, deck):
    """The project's configuration with the phase_trim bench pointing at the sweep's deck."""
    if base.count(BENCH_ENTRY) != 1:
        raise RuntimeError(f"the configuration does not hold {BENCH_ENTRY} exactly once")
    return base.replace(BENCH_ENTRY, f'deck = "{deck}"')


def read_rows(values_csv, corner):
    """The three phase-trim figures of one run at one corner from signoff's values.csv."""
    path = Path(values_csv)
    if not path.is_file():
        raise RuntimeError(f"no values file {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RuntimeError(f"{path} has no row, where and value columns")
        entries = list(reader)

    figures = {}
    for figure, row in ROWS.items():
        found = [entry for entry in entries if entry["row"] == row]
        if len(found) != 1:
            raise RuntimeError(f"{path} holds {len(found)} values of {row}, not one")
        where = (found[0]["where"] or "").split()
        if not where or where[0] != corner:
            raise RuntimeError(f"{path}: {row} is at {found[0]['where']!r}, not at {corner}")
        try:
            value = float(found[0]["value"])
        except (TypeError, ValueError):
            raise RuntimeError(f"{path}: {row} reads {found[0]['value']!r}") from None
        if not math.isfinite(value):
            raise RuntimeError(f"{path}: {row} reads {value}")
        figures[figure] = value
    if figures["monotonic"] not in (0.0, 1.0):
        raise RuntimeError(f"{path}: trim_monotonic reads {figures['monotonic']}, not 0 or 1")
    return figures


def meets(figures):
    return (figures["step_max_ps"] <= STEP_MAX_PS and figures["range_ps"] >= RANGE_MIN_PS
            and figures["monotonic"] == 1.0)


def corner_row(unit, corner, figures=None, failure=""):
    row = {"unit_um": f"{unit:g}", "corner": corner, "failure": failure}
    if figures is None:
        row["meets"] = 0
        return row
    row.update(figures)
    row["meets"] = int(meets(figures)) if not failure else 0
    return row


def summary_row(unit, rows):
    """Worst case of one unit over its corners: largest step, least range, monotonic only if every corner is."""
    failed = [row["corner"] for row in rows if row["failure"] or "step_max_ps" not in row]
    if failed or not rows:
        return corner_row(unit, ALL_CORNERS, failure=f"no figures at {' '.join(failed) or 'any corner'}")
    figures = {"step_max_ps": max(row["step_max_ps"] for row in rows),
               "range_ps": min(row["range_ps"] for row in rows),
               "monotonic": min(row["monotonic"] for row in rows)}
    return corner_row(unit, ALL_CORNERS, figures)


def table_rows(units, found):
    """Every point by unit and corner, each unit followed by its worst case."""
    rows = []
    for unit in units:
        own = [found[(unit, corner)] for corner in CORNERS]
        rows += own + [summary_row(unit, own)]
    return rows


def write_table(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by: {command}\n")
        writer = csv.DictWriter(stream, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def run_point(unit, corner, out, config):
    folder = Path(out) / f"unit{unit:g}_{corner}"
    command = ["signoff", "sim", str(config), "phase_trim", "--corner", corner,
               "--at", f"trim_unit={unit:g}", "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.log").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 when a row is missed, which is a result here; a run that made no figures is a failure
    try:
        return corner_row(unit, corner, read_rows(folder / "spec" / "values.csv", corner))
    except RuntimeError as error:
        return corner_row(unit, corner, failure=f"signoff sim exited {done.returncode}; {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--units", type=float, nargs="+", default=list(UNITS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("one or two jobs, because every job is an ngspice run")
    if any(unit < 1 for unit in args.units):
        parser.error("MIM units are at least 1 um on a side")

    # signoff empties each run's folder, so the deck and configuration stay beside them
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    deck = out.parent / "trim_unit_phase_trim.sp"
    deck.write_text(deck_text(BENCH.read_text()))
    config = out.parent / "trim_unit.toml"
    config.write_text(config_text((ROOT / "signoff" / "kaipra.toml").read_text(), deck.resolve()))

    generator = f"python3 -m sweeps.trim_unit --units {' '.join(f'{unit:g}' for unit in args.units)} -j {args.jobs}"
    if args.out != str(OUT):
        generator += f" --out {args.out}"
    if args.table != str(TABLE):
        generator += f" --table {args.table}"

    # The table is rewritten after every point, so a sweep that is stopped part way leaves the points that
    # did not run marked as such.
    points = [(unit, corner) for unit in args.units for corner in CORNERS]
    found = {point: corner_row(*point, failure="not run") for point in points}
    rows = table_rows(args.units, found)
    write_table(args.table, rows, generator)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for point, row in zip(points, pool.map(lambda point: run_point(*point, out, config), points)):
            found[point] = row
            rows = table_rows(args.units, found)
            write_table(args.table, rows, generator)
    for row in rows:
        print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS))
    return 1 if any(row["failure"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
