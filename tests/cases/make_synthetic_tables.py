"""Writes the logic bench's synthetic error-rate tables into tests/cases/ (python3 tests/cases/make_synthetic_tables.py)."""

import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.special import ndtri
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from model.link import CODES, TRIMS, BerTable, write_table  # noqa: E402

HERE = Path(__file__).resolve().parent
GENERATOR = "tests/cases/make_synthetic_tables.py"

UI_PS = 500.0
TRIM_STEP_PS = 6.0
MIDDLE_TRIM = 8
RANDOM_JITTER_PS = 3.0
NOISE_JITTER_PS = 2.0

# Half the bits have a transition, and only those can land on the wrong side of a crossing.
TRANSITION_DENSITY = 0.5


def edge_sigma_ps():
    return float(np.hypot(RANDOM_JITTER_PS, NOISE_JITTER_PS))


def eye_ber(opening_ui, centre_ps=0.0):
    """Error rate at every trim code for an eye of opening_ui at 1e-12, Gaussian crossings on both sides.

    Trim code 8 samples the nominal instant and each code moves the sampling phase by TRIM_STEP_PS.
    """
    sigma = edge_sigma_ps()
    q = ndtri(1 - 1e-12 / TRANSITION_DENSITY)
    half_width = (opening_ui * UI_PS + 2 * q * sigma) / 2
    phase = (np.arange(TRIMS) - MIDDLE_TRIM) * TRIM_STEP_PS
    left, right = centre_ps - half_width, centre_ps + half_width
    ber = TRANSITION_DENSITY * (norm.sf((phase - left) / sigma) + norm.sf((right - phase) / sigma))
    return np.minimum(ber, 0.5)


def eye_table(openings, centres_even, centres_odd, corner="synthetic"):
    even = np.array([eye_ber(openings[code], centres_even[code]) for code in range(CODES)])
    odd = np.array([eye_ber(openings[code], centres_odd[code]) for code in range(CODES)])
    return BerTable(corner, GENERATOR, even, odd, np.round(np.asarray(openings, dtype=float), 6))


def explicit_table(rows, openings):
    """rows[code] is (failing trim codes, their error rate); every other trim code is clean."""
    ber = np.zeros((CODES, TRIMS))
    for code, (failing, rate) in rows.items():
        ber[code, list(failing)] = rate
    return BerTable("synthetic", GENERATOR, ber, ber.copy(), np.asarray(openings, dtype=float))


def tables():
    centred = [0.0] * CODES
    made = {}

    # eye 0.06 UI narrower at every code down from 0.52 UI
    narrowing = [round(0.10 + 0.06 * code, 6) for code in range(CODES)]
    made["synthetic_narrowing"] = eye_table(narrowing, centred, centred)

    # wide open at every code
    made["synthetic_wide"] = eye_table([0.60] * CODES, centred, centred)

    # Code 2 keeps a wide eye, but its centre lies 120 ps before trim code 8, outside the trim window.
    shifted = [0.0, 0.0, -120.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    made["synthetic_shifted_centre"] = eye_table([0.55, 0.55, 0.50, 0.55, 0.55, 0.55, 0.55, 0.55], shifted, shifted)

    # top code with trim codes 0 to 4 failing; descent stops at code 2
    every = range(TRIMS)
    made["synthetic_low_trims_fail"] = explicit_table(
        {7: (range(5), 0.5), 2: ([0, 1, 2, 13, 14, 15], 1e-2), 1: (every, 1e-2), 0: (every, 1e-2)},
        [0.0, 0.0, 0.15, 0.45, 0.45, 0.45, 0.45, 0.40])

    # no error-free trim code at any code, yet a 64-bit lock is likely
    made["synthetic_no_eye"] = explicit_table({code: (every, 1e-2) for code in range(CODES)}, [0.0] * CODES)
    return made


def stand_in_typical():
    """Development stand-in for the model's typical table: a centred eye that closes towards code 0."""
    openings = [0.12, 0.22, 0.31, 0.39, 0.46, 0.52, 0.57, 0.61]
    even = [-4.0, -3.0, -2.0, -2.0, -1.0, 0.0, 0.0, 0.0]
    odd = [2.0, 3.0, 4.0, 4.0, 5.0, 5.0, 6.0, 6.0]
    table = eye_table(openings, even, odd, corner="tt")
    return BerTable("tt", GENERATOR + " --stand-in", table.ber_even, table.ber_odd, table.opening_ui)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=HERE, help="where the tables go (default tests/cases)")
    parser.add_argument("--stand-in", type=Path, help="also write the typical stand-in table here")
    args = parser.parse_args()
    for name, table in tables().items():
        write_table(args.folder / f"{name}.json", table)
    if args.stand_in:
        write_table(args.stand_in, stand_in_typical())


if __name__ == "__main__":
    main()
