"""Each row's figure at each corner in two signoff runs, with how far it moved against its tolerance."""

import argparse
import csv
import math
import sys
from pathlib import Path

# How far a figure may move between two runs of the same design: relative (share of the first figure), absolute
# (in the row's own unit) or not at all. Rows not listed have no stated tolerance and are shown as they are.
TOLERANCES = {
    "transimpedance": ("relative_db", 0.01),
    "bandwidth": ("relative", 0.01),
    "input_noise": ("relative", 0.02),
    "baseline_wander": ("absolute", 0.3),
    "offset_removal": ("absolute", 0.3),
    "range_residual": ("absolute", 0.3),
    "trim_step": ("absolute", 0.5),
    "trim_range": ("absolute", 0.5),
    "trim_tracking": ("absolute", 0.2),
    "horizontal_opening": ("absolute", 0.005),
    "horizontal_opening_stretch": ("absolute", 0.005),
    "model_agreement": ("absolute", 1.0),
    "model_agreement_trained": ("absolute", 1.0),
    "training_time": ("exact", 0.0),
    "prbs_typical_errors": ("exact", 0.0),
    "prbs_typical_bits": ("exact", 0.0),
    "prbs_errors": ("exact", 0.0),
    "prbs_bits": ("exact", 0.0),
    "prbs_trained_errors": ("exact", 0.0),
    "prbs_trained_bits": ("exact", 0.0),
}


def read_values(path):
    """signoff's values.csv as {(row, where, n): (value, unit)}; a row without a value is kept as None.

    A bench may give a row several figures at one place (the slicer offset gives one a slicer), so n counts
    them in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise ValueError(f"{path} does not have the columns row, where, value and unit")
        values = {}
        for line in reader:
            if not line["row"] or not line["where"]:
                raise ValueError(f"{path} has a line without a row or a place: {line}")
            count = sum(1 for key in values if key[:2] == (line["row"], line["where"]))
            key = (line["row"], line["where"], count)
            text = line["value"].strip()
            try:
                value = float(text) if text else None
            except ValueError:
                raise ValueError(f"{path}: {key[0]} at {key[1]} is '{text}', not a number") from None
            values[key] = (value, line["unit"])
    if not values:
        raise ValueError(f"{path} holds no figures")
    return values


def move(row, before, after):
    """The move of one figure and whether it is within its row's tolerance (None where none is stated)."""
    if before is None or after is None:
        return None, (before is None and after is None) or None
    kind, amount = TOLERANCES.get(row, (None, None))
    change = after - before
    if kind is None:
        return change, None
    if kind == "exact":
        return change, change == 0
    if kind == "absolute":
        return change, abs(change) <= amount + 1e-12
    if kind == "relative_db":
        # a figure in dB: 1% of the linear value is 20 log10(1.01) dB
        return change, abs(change) <= 20 * math.log10(1 + amount) + 1e-12
    if before == 0:
        return change, change == 0
    return change, abs(change / before) <= amount + 1e-12


def compare(before, after):
    """One line a row and place found in either run: row, where, unit, before, after, change, within."""
    lines = []
    for key in sorted(set(before) | set(after)):
        old, unit = before.get(key, (None, ""))
        new, unit_after = after.get(key, (None, unit))
        change, within = move(key[0], old, new)
        where = key[1] if key[2] == 0 else f"{key[1]} ({key[2] + 1})"
        lines.append((key[0], where, unit or unit_after, old, new, change, within))
    return lines


def table(lines):
    def number(value):
        return "" if value is None else f"{value:.6g}"

    verdict = {True: "within", False: "MOVED", None: ""}
    rows = ["| row | where | unit | before | after | change | tolerance |", "|---|---|---|---|---|---|---|"]
    for row, where, unit, old, new, change, within in lines:
        kind, amount = TOLERANCES.get(row, (None, None))
        stated = "none stated" if kind is None else ("no change" if kind == "exact" else
                                                      f"{amount:g}{'' if kind == 'absolute' else ' of the figure'}")
        rows.append(f"| {row} | {where} | {unit} | {number(old)} | {number(new)} | {number(change)} | "
                    f"{stated} {verdict[within]} |".replace("  |", " |"))
    return "\n".join(rows) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", help="values.csv of the earlier run")
    parser.add_argument("after", help="values.csv of the later run")
    args = parser.parse_args(argv)
    try:
        lines = compare(read_values(args.before), read_values(args.after))
    except ValueError as error:
        sys.exit(f"figure_moves: {error}")
    sys.stdout.write(table(lines))
    moved = [line for line in lines if line[6] is False]
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
