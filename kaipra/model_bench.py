"""Model bench: block simulations at one corner, the peak-distortion model at every code, and training in the RTL."""

import json
import math
import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import pda

from .characterise import characterise
from .decks import ROOT, SAMPLE_DELAY, TOP_CODE, UI, core_source

CODES = range(8)
TRIMS = 16
MID_TRIM = 8

# The slicer_offset row holds every mismatch sample's untrimmed offset within 25 mV, so the model takes that
# bound as the slicer's offset unless the nominal slicer at a code's own common mode is already further off.
SLICER_OFFSET_BOUND = 25e-3

RANDOM_JITTER = 3e-12
TARGET_BER = 1e-12
OPENING_ROW_UI = 0.40

# 80 uA pp of photocurrent at 0.8 A/W
NOMINAL_OMA_DBM = -10.0
# The sensitivity search gives up below this share of the nominal signal (-40 dBm).
LEAST_SCALE = 1e-3
SCALE_RESOLUTION_DB = 0.01
# A closed code reads as a coin toss on every trim, which is what the transistors do there.
CLOSED_BER = 0.5


@dataclass
class Study:
    corner: str
    analyses: dict
    decided: dict
    delays: np.ndarray
    phases: np.ndarray
    table: dict
    training: dict
    prbs_eye_mv: dict
    tracking_ps: dict
    noise_mv: dict
    wander_mv: dict
    slicer: dict
    common_mode: dict
    top_trims: tuple = field(default=(MID_TRIM, MID_TRIM))
    trained_code: int = TOP_CODE
    trained_trims: tuple = field(default=(MID_TRIM, MID_TRIM))
    lost_clocks: dict = field(default_factory=dict)
    phase_window: dict = field(default_factory=dict)
    sensitivity_dbm: float = math.nan


def sampling_phases(delays, sample_delay=SAMPLE_DELAY):
    """Sampling instant of each code and trim, from the start of the bit at the laser drive.

    NaN marks a trim whose clock loses edges. Every code's mid trim must have a clock, because the tracking
    figure and the lock search start there.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(CODES), TRIMS) or np.any(np.isinf(delays)):
        raise ValueError(f"trim delays must be a {len(CODES)} x {TRIMS} array without infinities, not {delays.shape}")
    if not np.all(np.isfinite(delays[:, MID_TRIM])):
        lost = [code for code in CODES if not np.isfinite(delays[code][MID_TRIM])]
        raise ValueError(f"the clock at trim {MID_TRIM} loses edges at codes {lost}")
    return sample_delay + delays


def eye_centre(analysis):
    """Centre of the 1e-12 opening, or of the worst-case eye where the code has no opening."""
    if analysis.is_open:
        return analysis.centre_s
    return float(analysis.phases[int(np.argmax(analysis.eye_v))])


def tracking_errors(centres, delays):
    """Error of the clock trims' bw_code loads at each code, in seconds.

    The eye centre moves by centre[c] - centre[7] at code c, and the clock at the mid trim moves by
    delay[c][8] - delay[7][8]; their difference is what training has to find with the fine trim.
    """
    delays = np.asarray(delays, dtype=float)
    if set(centres) != set(CODES):
        raise ValueError("an eye centre is needed at every code")
    return {code: (centres[code] - centres[TOP_CODE]) - (delays[code][MID_TRIM] - delays[TOP_CODE][MID_TRIM])
            for code in CODES}


def phase_window(analysis, phase, ui=UI, opening_ui=OPENING_ROW_UI):
    """How far the sampling instant may move earlier and later, in seconds, before either edge of the 1e-12
    opening comes within half of opening_ui of it.

    A negative figure means the instant already sits closer than that to the edge on that side. A closed eye
    has no window, which is an error here.
    """
    early, late = analysis.margins(phase)
    if early is None:
        raise ValueError("the eye is closed at the target rate, so there is no phase window")
    half = opening_ui * ui / 2
    return early - half, late - half


def sensitivity(time, pulse, analyse, nominal_dbm=NOMINAL_OMA_DBM, least=LEAST_SCALE,
                resolution_db=SCALE_RESOLUTION_DB):
    """Lowest optical modulation amplitude, in dBm, at which analyse(time, scaled pulse) still has an opening.

    The pulse scales with the signal while analyse keeps its noise, offset and jitter, so the search is a
    bisection on the scale in decibels. A pulse with no opening at its own amplitude has no sensitivity (NaN).
    """
    if not analyse(time, pulse).is_open:
        return math.nan
    if analyse(time, pulse * least).is_open:
        raise ValueError(f"the eye is still open at {nominal_dbm + 10 * math.log10(least):.1f} dBm, "
                         "so the model has no noise or offset to close it")
    low, high = 10 * math.log10(least), 0.0
    while high - low > resolution_db:
        middle = (low + high) / 2
        if analyse(time, pulse * 10 ** (middle / 10)).is_open:
            high = middle
        else:
            low = middle
    return nominal_dbm + high


def ber_table(analyses, phases, corner, generator):
    """BER of every code, bank and trim at its sampling phase, in the format the logic bench reads.

    Both banks see the same pulse and the same trim cell half a clock apart, so they share one list.
    """
    codes = {}
    for code in CODES:
        analysis = analyses[code]
        if analysis is None:
            rates = [CLOSED_BER] * TRIMS
            opening = 0.0
        else:
            # a trim whose clock loses edges samples nothing reliably
            rates = [float(analysis.ber(phase)) if np.isfinite(phase) else CLOSED_BER for phase in phases[code]]
            opening = float(analysis.opening_ui)
        if not all(np.isfinite(rate) and 0 <= rate <= 1 for rate in rates):
            raise ValueError(f"the model gave a bit error rate outside 0 to 1 at code {code}")
        rates = [min(CLOSED_BER, rate) for rate in rates]
        codes[str(code)] = {"ber_even": rates, "ber_odd": list(rates), "opening_ui": opening}
    return {"corner": corner, "generator": generator, "codes": codes}


def run_training(table_path, folder, trace):
    """Training in the RTL with the link model driven from the table; the logic bench's own figures."""
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, "-m", "kaipra.rtl_bench", "--table", str(table_path), "--case", "training",
               "--folder", str(folder), "--trace", str(trace)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "training.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"training in the RTL failed (exit {done.returncode}); see {folder / 'training.log'}")
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition("=")
        if equals:
            try:
                figures[name.strip()] = float(value)
            except ValueError:
                continue
    wanted = ("train_done", "trained_code", "trained_trim_even", "trained_trim_odd", "top_trim_even",
              "top_trim_odd", "train_cycles", "train_ui")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise RuntimeError(f"training printed no {', '.join(missing)}; see {folder / 'training.log'}")
    return checked_training(figures)


FAIL_CAUSES = {1: "no lock", 2: "no eye", 3: "time-out"}


def checked_training(figures):
    """The training figures, with a failed training's cause named.

    A training that ends in fail is a result, not a void bench: the logic then holds its fall-back code 7 with
    the mid trims, and the figures below are taken there. It has no time to done, so none is kept.
    """
    done = figures.get("train_done")
    if done == 1:
        return figures
    if done != 0:
        raise RuntimeError(f"training printed train_done = {done}, neither 0 nor 1")
    cause = figures.get("train_fail_cause")
    if cause not in FAIL_CAUSES:
        raise RuntimeError(f"training ended without done and with no known fail cause ({cause})")
    failed = dict(figures)
    failed.pop("train_ui")
    failed["fail_reason"] = FAIL_CAUSES[int(cause)]
    return failed


def study(header, netlist, vdd, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    blocks = characterise(header, netlist, vdd, folder / "blocks")

    analyses, decided, prbs_eye_mv, noise_mv, wander_mv, slicer, common_mode = {}, {}, {}, {}, {}, {}, {}
    settings = {}
    for code in CODES:
        pulse = blocks.pulses[code]
        noise = blocks.noise[code]
        figures = blocks.slicer[code]
        common_mode[code] = pulse.common_mode
        noise_mv[code] = noise.output_v * 1e3
        slicer[code] = figures
        peak = float(pulse.time[int(np.argmax(pulse.volts))])
        prbs_eye_mv[code] = pda.prbs7_eye(pulse.time, pulse.volts, UI, peak + np.linspace(-UI / 2, UI / 2, 101)).height * 1e3
        wander_mv[code] = pda.wander(pulse.time, pulse.volts, peak, UI) * 1e3
        # A code whose slicer makes no decision still gets its eye, for the tracking figure, but no opening.
        decided[code] = bool(figures.decided)
        offset = max(abs(figures.offset_v), SLICER_OFFSET_BOUND) if decided[code] else SLICER_OFFSET_BOUND
        least_input = figures.sensitivity_v if decided[code] else 0.0
        settings[code] = dict(noise_v=noise.output_v, offset_v=offset, sensitivity_v=least_input,
                              rj_s=RANDOM_JITTER, target_ber=TARGET_BER)
        analyses[code] = pda.analyse(pulse.time, pulse.volts, UI, **settings[code])

    phases = sampling_phases(blocks.delays)
    centres = {code: eye_centre(analyses[code]) for code in CODES}
    tracking = tracking_errors(centres, blocks.delays)

    generator = f"kaipra/model_bench.py at {corner}, gain core from its {core_source(netlist)}"
    table = ber_table({code: analyses[code] if decided[code] else None for code in CODES}, phases, corner, generator)
    table_path = folder / "ber_table.json"
    table_path.write_text(json.dumps(table, indent=1) + "\n")
    training = run_training(table_path, folder / "rtl", folder / "training_trace.csv")

    found = Study(corner, analyses, decided, np.asarray(blocks.delays), phases, table, training, prbs_eye_mv,
                  {code: error * 1e12 for code, error in tracking.items()}, noise_mv, wander_mv, slicer, common_mode)
    found.lost_clocks = dict(blocks.lost_clocks)
    found.cpu_seconds = dict(blocks.cpu_seconds)
    found.top_trims = (int(training["top_trim_even"]), int(training["top_trim_odd"]))
    found.trained_code = int(training["trained_code"])
    found.trained_trims = (int(training["trained_trim_even"]), int(training["trained_trim_odd"]))

    trained = analyses[found.trained_code]
    if decided[found.trained_code] and trained.is_open:
        for bank, trim in zip(("even", "odd"), found.trained_trims):
            found.phase_window[bank] = phase_window(trained, phases[found.trained_code][trim])
        pulse = blocks.pulses[found.trained_code]
        found.sensitivity_dbm = sensitivity(
            pulse.time, pulse.volts,
            lambda time, volts: pda.analyse(time, volts, UI, **settings[found.trained_code]))
    np.savez_compressed(folder / "bathtub.npz", phase_s=trained.phases, ber=trained.error_rate, ui=UI,
                        sample_phase_s=[phases[found.trained_code][trim] for trim in found.trained_trims],
                        code=found.trained_code, corner=corner, rj_s=RANDOM_JITTER)
    return found


def report(found):
    print("Model figures, from block simulations of the transistors at this corner:")
    for code in CODES:
        opening = found.analyses[code].opening_ui if found.decided[code] else 0.0
        print(f"slicer_decides_code{code} = {int(found.decided[code])}")
        print(f"opening_ui_code{code} = {opening:.4f}")
        print(f"prbs_eye_mv_code{code} = {found.prbs_eye_mv[code]:.2f}")
        print(f"noise_mv_code{code} = {found.noise_mv[code]:.3f}")
        print(f"wander_mv_code{code} = {found.wander_mv[code]:.3f}")
        print(f"common_mode_code{code} = {found.common_mode[code]:.4f}")
        print(f"tracking_ps_code{code} = {found.tracking_ps[code]:.1f}")
    print(f"tracking_error_ps = {max(abs(error) for error in found.tracking_ps.values()):.1f}")
    for part, seconds in found.cpu_seconds.items():
        print(f"characterisation_{part}_cpu_s = {seconds:.1f}")
    print(f"lost_clock_trims = {len(found.lost_clocks)}")
    for (code, trim), reason in sorted(found.lost_clocks.items()):
        print(f"note: at code {code}, trim {trim} the clock trim loses edges ({reason}); the model reads that trim as "
              f"errors")

    training = found.training
    print(f"train_done = {int(training['train_done'])}")
    if training["train_done"] != 1:
        print(f"train_fail_cause = {int(training['train_fail_cause'])}")
        print(f"note: training ended in fail ({training['fail_reason']}), so there is no time to done; the logic "
              f"holds its fall-back code {found.trained_code}, and the figures below are taken there")
    else:
        print(f"train_cycles = {int(training['train_cycles'])}")
        print(f"train_ui = {int(training['train_ui'])}")
    print(f"top_trim_even = {found.top_trims[0]}")
    print(f"top_trim_odd = {found.top_trims[1]}")
    print(f"trained_code = {found.trained_code}")
    print(f"trained_trim_even = {found.trained_trims[0]}")
    print(f"trained_trim_odd = {found.trained_trims[1]}")

    code = found.trained_code
    analysis = found.analyses[code]
    print(f"opening_ui = {analysis.opening_ui if found.decided[code] else 0.0:.4f}")
    if code > 0:
        print(f"opening_ui_below = {found.analyses[code - 1].opening_ui if found.decided[code - 1] else 0.0:.4f}")
    if not (found.decided[code] and analysis.opening_ui > 0):
        print(f"note: the trained code {code} has no opening at 1e-12, so it has no margins to print")
        return
    for bank, trim in (("even", found.trained_trims[0]), ("odd", found.trained_trims[1])):
        left, right = analysis.margins(found.phases[code][trim])
        print(f"margin_left_{bank}_ps = {left * 1e12:.1f}")
        print(f"margin_right_{bank}_ps = {right * 1e12:.1f}")
    for bank, (early, late) in found.phase_window.items():
        print(f"phase_window_early_{bank}_ps = {early * 1e12:.1f}")
        print(f"phase_window_late_{bank}_ps = {late * 1e12:.1f}")
    print(f"note: the phase window is how far the bench clock may move with each 1e-12 edge still "
          f"{OPENING_ROW_UI / 2:.2f} UI from the sampling instant at the trained code and trims")
    print(f"sensitivity_oma_dbm = {found.sensitivity_dbm:.2f}")
    print(f"note: sensitivity is the model's estimate at 0.8 A/W, the trained code's pulse scaled with the "
          f"signal while its simulated noise, the slicer offset bound of {SLICER_OFFSET_BOUND * 1e3:g} mV and "
          f"{RANDOM_JITTER * 1e12:g} ps rms random jitter stay, opening above zero at 1e-12")


def write_case(source, target):
    """Copy a model bench's BER table into a logic-bench case, saying where it came from."""
    table = json.loads(Path(source).read_text())
    if set(table.get("codes", {})) != {str(code) for code in CODES}:
        raise ValueError(f"{source} is not a model bench's BER table of all eight codes")
    table["generator"] = (f"generated by 'make model-case' from the model bench at {table.get('corner')}; "
                          "do not edit by hand")
    Path(target).write_text(json.dumps(table, indent=1) + "\n")


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="Write the logic bench's typical-corner case from a model bench run.")
    parser.add_argument("--case", nargs=2, metavar=("TABLE", "CASE"), required=True)
    arguments = parser.parse_args()
    write_case(*arguments.case)
