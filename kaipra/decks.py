"""Constants and deck helpers shared by the block, model and lane benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
UI = 500e-12
CLOCK_PERIOD = 1e-9
DATA_START = 2e-9
EDGE = 40e-12
TOP_CODE = 7

# Bench clock phase: from the start of a bit at the laser drive to the bench clock edge that samples it.
# One value serves every corner and code, so it sits between the corners' eye centres. At 525 ps the extracted
# gain core put the top code's eye centre about 200 ps after trim code 8 at slow, past the end of the trim range,
# and about 50 ps after it at slow_cold; 650 ps put trim 8 near the middle of that spread. The clock trim's lvt
# tracking chain then added 38 ps at tt to the code-7, trim-8 delay, so the phase moved back by as much. The
# second release's front end moved the eye about 45 ps earlier at tt, and 580 ps balances the 1e-12 windows of
# fast (earliest) and slow_cold (latest) at the trained codes.
SAMPLE_DELAY = 580e-12


def pwl(bits, low, high):
    """Laser drive: mid level until DATA_START, then bits with real edges."""
    points = [(0.0, (low + high) / 2), (DATA_START, (low + high) / 2)]
    level = (low + high) / 2
    for n, bit in enumerate(bits):
        start = DATA_START + n * UI
        new = high if bit else low
        if new != level:
            points += [(start, level), (start + EDGE, new)]
            level = new
    points.append((DATA_START + len(bits) * UI + 1e-9, level))
    return " ".join(f"{time * 1e12:.1f}p {volts:g}" for time, volts in points)


def clock(name, node, period, delay, vdd):
    high = period / 2 - EDGE
    return (f"V{name} {node}_source 0 PULSE(0 {vdd} {delay * 1e12:.1f}p {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p "
            f"{high * 1e12:.1f}p {period * 1e12:.1f}p)\nR{name} {node}_source {node} 50")


def levels(prefix, value, count, vdd):
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in range(count))


def simulate(folder, text, tables=("lane",)):
    """Run lane.sp in folder with ngspice; return the table it wrote with wrdata, or a dict of tables by name
    when it writes more than one (each table's file is its name with .txt)."""
    (folder / "lane.sp").write_text(text)
    log = folder / "lane.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", "lane.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    problems = [line for line in output.splitlines()
                if line.lstrip().lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
                or "could not find a valid modelname" in line]
    missing = [name for name in tables if not (folder / f"{name}.txt").is_file()]
    if done.returncode or problems or missing:
        detail = problems[0] if problems else f"exit code {done.returncode}, or no {missing[0] if missing else ''}.txt"
        raise RuntimeError(f"ngspice failed on the lane: {detail}; see {log}")
    if tuple(tables) == ("lane",):
        return read_table(folder)
    return {name: read_table(folder, name) for name in tables}


def read_table(folder, name="lane"):
    """The waveform table that a deck wrote with wrdata, by vector name in lower case."""
    path = folder / f"{name}.txt"
    names = path.read_text().split("\n", 1)[0].split()
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 100:
        raise RuntimeError(f"the waveform file {path.name} is garbled: {table.shape} against {len(names)} names")
    return {name.lower(): table[:, column] for column, name in enumerate(names)}


def core_source(netlist):
    """Whether the netlist holds kp_gain_core as its schematic (device-only leaves) or as its flat extraction."""
    text = Path(netlist).read_text()
    if not re.search(r"(?im)^\.subckt\s+kp_gain_core\b", text):
        raise RuntimeError(f"{netlist} holds no kp_gain_core")
    return "schematic" if re.search(r"(?im)^\.subckt\s+kp_tia_dev\b", text) else "extracted layout"


def environment():
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"lane: {missing} is not set; run it through 'signoff sim signoff/kaipra.toml lane'")
    return header, netlist, Path(folder), vdd
