"""Slicer offset over many mismatch samples at tt, per bandwidth code's common mode."""

import argparse
import csv
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "doc" / "sweeps" / "slicer_offset.csv"
OUT = ROOT / "build" / "sweeps" / "slicer_offset"
LIMIT_MV = 25.0
CODES = (7, 0)

# The project's configuration prints the two codes' offsets under one figure, so a scratch copy adds a row for each
# code's own figure. The bar is the specification's slicer offset limit.
EXTRA_ROWS = "".join(f"""
[[spec]]
name = "sweep_offset_code{code}"
figure = "slicer_offset.offset_code{code}_mv"
max = {LIMIT_MV:g}
unit = "mV"
about = "slicer offset at code {code}'s common mode, sweep only"
samples = 30
""" for code in CODES)

FIELDS = ["code", "samples", "failed_samples", "mean_abs_mv", "std_abs_mv", "rms_mv", "worst_abs_mv",
          f"above_{LIMIT_MV:g}_mv", "source", "failure"]


def config_text(base):
    return Path(base).read_text().rstrip() + "\n" + EXTRA_ROWS


def read_offsets(values_csv, samples):
    """Offsets in mV by code and sample number from signoff's values.csv; a sample with no value is None."""
    path = Path(values_csv)
    if not path.is_file():
        raise RuntimeError(f"no values file {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RuntimeError(f"{path} has no row, where and value columns")
        entries = list(reader)
    offsets = {code: {sample: None for sample in range(1, samples + 1)} for code in CODES}
    source = set()
    for entry in entries:
        found = re.fullmatch(r"sweep_offset_code(\d)", entry["row"] or "")
        if not found or int(found.group(1)) not in CODES:
            continue
        where = re.fullmatch(r"(\S+) sample (\d+)", entry["where"] or "")
        if not where:
            raise RuntimeError(f"{path}: {entry['where']!r} names no sample")
        sample = int(where.group(2))
        if sample not in offsets[int(found.group(1))]:
            raise RuntimeError(f"{path}: sample {sample} is outside 1 to {samples}")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        offsets[int(found.group(1))][sample] = value
        source.add(entry.get("netlist") or "")
    return offsets, source


def read_logs(spec_folder, samples):
    """Offsets in mV by code and sample number from each sample's run log, as the bench printed them.

    This reads a finished run of the project's own configuration, whose values file keeps both codes under one
    figure. A sample with no log or no figure is None.
    """
    folder = Path(spec_folder)
    if not folder.is_dir():
        raise RuntimeError(f"no run folder {folder}")
    offsets = {code: {} for code in CODES}
    for sample in range(1, samples + 1):
        log = folder / f"tt_sample_{sample}" / "run.log"
        text = log.read_text(errors="replace") if log.is_file() else ""
        for code in CODES:
            found = re.findall(rf"^offset_code{code}_mv = (\S+)\s*$", text, re.MULTILINE)
            try:
                value = float(found[-1]) if len(found) == 1 else None
            except ValueError:
                raise RuntimeError(f"{log}: offset_code{code}_mv is {found[-1]!r}") from None
            offsets[code][sample] = value if value is not None and math.isfinite(value) else None
    extra = folder / f"tt_sample_{samples + 1}"
    if extra.exists():
        raise RuntimeError(f"{folder} holds more than {samples} samples")
    return offsets


def statistics(values):
    """Count, mean and spread of the offsets' magnitudes, their rms, the worst one and how many pass the limit."""
    good = [abs(value) for value in values if value is not None]
    failed = len(values) - len(good)
    if not good:
        return {"samples": 0, "failed_samples": failed}
    mean = sum(good) / len(good)
    spread = math.sqrt(sum((value - mean) ** 2 for value in good) / (len(good) - 1)) if len(good) > 1 else float("nan")
    rms = math.sqrt(sum(value * value for value in good) / len(good))
    return {"samples": len(good), "failed_samples": failed, "mean_abs_mv": round(mean, 3),
            "std_abs_mv": round(spread, 3), "rms_mv": round(rms, 3), "worst_abs_mv": max(good),
            f"above_{LIMIT_MV:g}_mv": sum(value > LIMIT_MV for value in good)}


def table_rows(offsets, source, failure=""):
    rows = []
    for code in CODES:
        row = {"code": code, **statistics(list(offsets[code].values())),
               "source": "schematic" if source == {"schematic"} else "/".join(sorted(source)) or "none"}
        row["failure"] = ""
        if row["failed_samples"]:
            missing = [sample for sample, value in offsets[code].items() if value is None]
            row["failure"] = "; ".join(filter(None, [
                f"no offset from samples {' '.join(map(str, missing[:20]))}" + (" and more" if len(missing) > 20 else ""),
                failure]))
        rows.append(row)
    return rows


def write_table(path, rows, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by: {command}\n")
        writer = csv.DictWriter(stream, fieldnames=FIELDS, restval="")
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--logs", help="tabulate the sample logs of a finished run of signoff/kaipra.toml, "
                        "given its spec/slicer_offset folder, instead of running")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("at least one sample")

    if args.logs:
        from kaipra.decks import core_source
        try:
            offsets = read_logs(args.logs, args.samples)
            cells = Path(args.logs) / "tt_sample_1" / "cells.spice"
            source = {f"schematic slicer, gain core from its {core_source(cells)}"}
            rows = table_rows(offsets, source)
        except RuntimeError as error:
            rows = [{"code": code, "samples": 0, "failed_samples": args.samples, "source": "none",
                     "failure": str(error)} for code in CODES]
        write_table(args.table, rows, f"python3 -m sweeps.slicer_offset --samples {args.samples} --logs {args.logs}")
        for row in rows:
            print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS))
        return 1 if any(row["failure"] for row in rows) else 0

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    config = out.parent / "slicer_offset.toml"
    config.write_text(config_text(ROOT / "signoff" / "kaipra.toml"))
    command = ["signoff", "sim", str(config), "slicer_offset", "--corner", "tt", "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", str(out)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / "slicer_offset.log").write_text(done.stdout + done.stderr)
    # signoff sim also exits 1 when a sample misses the limit, which is a result and not a failed run
    failure = "" if done.returncode == 0 else f"signoff sim exited {done.returncode}"
    try:
        offsets, source = read_offsets(out / "spec" / "values.csv", args.samples)
        rows = table_rows(offsets, source, failure)
    except RuntimeError as error:
        rows = [{"code": code, "samples": 0, "failed_samples": args.samples, "source": "none",
                 "failure": "; ".join(filter(None, [failure, str(error)]))} for code in CODES]

    generator = f"python3 -m sweeps.slicer_offset --samples {args.samples} -j {args.jobs}"
    if args.out != str(OUT):
        generator += f" --out {args.out}"
    if args.table != str(TABLE):
        generator += f" --table {args.table}"
    write_table(args.table, rows, generator)
    for row in rows:
        print(", ".join(f"{name} {row.get(name, '')}" for name in FIELDS))
    return 1 if any(row["failure"] for row in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
