"""Read the swept device tables and interpolate them against gm/ID or overdrive."""

import math
from pathlib import Path

import numpy as np

TABLE_FOLDER = Path(__file__).resolve().parent
DEVICES = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "slow_cold")
COLUMNS = ("l_um", "vgs", "id_per_um", "gm_id", "gm_gds", "ft_ghz", "vth", "vov")
QUANTITIES = ("vgs", "id_per_um", "gm_gds", "ft_ghz", "vth", "vov", "gm_id")


class TableError(ValueError):
    pass


def table_path(device, corner, folder=TABLE_FOLDER):
    if device not in DEVICES:
        raise TableError(f"unknown device {device!r}, expected one of {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise TableError(f"unknown corner {corner!r}, expected one of {', '.join(CORNERS)}")
    return Path(folder) / f"{device}_{corner}.csv"


def load(device, corner, folder=TABLE_FOLDER):
    """Return {length: {column: array}} with rows in rising vgs."""
    path = table_path(device, corner, folder)
    if not path.is_file():
        raise TableError(f"{path}: no such table, run tables/sweep.py")
    lines = path.read_text().splitlines()
    body = [line for line in lines if line.strip() and not line.startswith("#")]
    if not body or tuple(body[0].split(",")) != COLUMNS:
        raise TableError(f"{path}: header must be {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(body[1:], start=2):
        fields = line.split(",")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}: row {number} is not numeric: {line!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}: row {number} needs {len(COLUMNS)} finite values: {line!r}")
        rows.append(values)
    if not rows:
        raise TableError(f"{path}: no rows")

    data = np.array(rows)
    tables = {}
    for length in np.unique(data[:, 0]):
        block = data[data[:, 0] == length]
        block = block[np.argsort(block[:, 1])]
        if len(block) < 2 or np.any(np.diff(block[:, 1]) <= 0):
            raise TableError(f"{path}: L={length:g} needs at least two rows of distinct vgs")
        tables[round(float(length), 4)] = {name: block[:, k] for k, name in enumerate(COLUMNS)}
    return tables


def curve(device, length, corner, folder=TABLE_FOLDER):
    tables = load(device, corner, folder)
    key = round(float(length), 4)
    if key not in tables:
        known = ", ".join(f"{value:g}" for value in sorted(tables))
        raise TableError(f"{device} {corner}: no table at L={length:g} um, have {known}")
    return tables[key]


def _check_quantity(quantity):
    if quantity not in QUANTITIES:
        raise TableError(f"unknown quantity {quantity!r}, expected one of {', '.join(QUANTITIES)}")


def lookup(device, length, corner, gm_id, quantity, folder=TABLE_FOLDER):
    """Interpolate a column at a given gm/ID (1/V) on the strong-inversion side."""
    _check_quantity(quantity)
    table = curve(device, length, corner, folder)

    # gm/ID is not monotonic in deep weak inversion (leakage), so we keep only
    # the rows from its peak upwards in vgs, where it falls steadily
    peak = int(np.argmax(table["gm_id"]))
    x = table["gm_id"][peak:][::-1]
    y = table[quantity][peak:][::-1]
    if len(x) < 2 or np.any(np.diff(x) <= 0):
        raise TableError(f"{device} {corner} L={length:g}: gm/ID does not fall monotonically above its peak")
    if not x[0] <= gm_id <= x[-1]:
        raise TableError(f"{device} {corner} L={length:g}: gm/ID {gm_id:g} outside {x[0]:.3g} to {x[-1]:.3g}")
    return float(np.interp(gm_id, x, y))


def at_overdrive(device, length, corner, vov, quantity, folder=TABLE_FOLDER):
    """Interpolate a column at a given overdrive vgs - vth (V)."""
    _check_quantity(quantity)
    table = curve(device, length, corner, folder)
    x = table["vov"]
    if np.any(np.diff(x) <= 0):
        raise TableError(f"{device} {corner} L={length:g}: vov does not rise with vgs")
    if not x[0] <= vov <= x[-1]:
        raise TableError(f"{device} {corner} L={length:g}: vov {vov:g} outside {x[0]:.3g} to {x[-1]:.3g}")
    return float(np.interp(vov, x, table[quantity]))


def worst(device, length, gm_id, quantity, corners=CORNERS, folder=TABLE_FOLDER):
    """Lowest value over corners and the corner that gives it."""
    values = [(lookup(device, length, corner, gm_id, quantity, folder), corner) for corner in corners]
    return min(values)
