"""Discrete-time model of the half-rate bang-bang CDR, one vote a bank a clock period of 1 ns (2 UI).

Each bank's edge sample votes late or early with a probability taken from the pulse, noise and jitter that
pda.py uses, at every edge of the PRBS7 pattern. The votes switch the proportional legs L periods later and,
counted eight a 250 MHz cycle, drive a bit-exact integer copy of the integral path, while the ring's thermal
noise walks the clock's phase at random.
"""

import json
import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Optional

import numpy as np
from scipy import ndimage, optimize, special

from kaipra.prbs import PERIOD, prbs7

BIT_RATE = 2e9
UI_S = 1 / BIT_RATE
NOMINAL_HZ = BIT_RATE / 2
UI_PER_PERIOD = 2
PERIODS_PER_CYCLE = 4
BOLTZMANN = 1.380649e-23

# Hajimiri, Limotyrakis and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC 34(6), 1999, section
# on single-ended ring oscillators: kappa^2 = 8/(3 eta) · kT/P · Vdd/Vchar, with sigma_T^2 = kappa^2 · T after a
# time T. We take eta = 0.75 from the paper, Vdd as the ring's swing on its virtual supply and Vdd/Vchar = 5
# (a swing near 1 V against an overdrive near 0.3 V with short-channel gamma near 1.5), so the factor is 17.8.
EXCESS_NOISE_FACTOR = 8 / (3 * 0.75) * 5

SEEDS = {"ash": 7001, "birch": 7002, "cedar": 7003, "elm": 7004,
         "fir": 7005, "hazel": 7006, "oak": 7007, "yew": 7008}
HOLD_UI = 1_000_000
SETTLE_UI = 100_000

# lock: the phase error, taken about its nearest lock point, stays inside the window for the dwell
LOCK_WINDOW_UI = 0.1
LOCK_DWELL_UI = 4096
SLIP_UI = 1.0

# late-vote table: steps a UI, and the margin either side that takes the jitter's spread
TABLE_STEPS_PER_UI = 2000
TABLE_MARGIN_UI = 0.25

BLOCK_PERIODS = 4096

# integral path words
GAIN_SELECT_BITS = 3
FRACTION_BITS = 12
ACCUMULATOR_BITS = 22
FINE_BITS = 9
FINE_MAX = (1 << FINE_BITS) - 1
CLAMP_PPM = 2000


class FiguresError(ValueError):
    pass


# oscillator figures

@dataclass(frozen=True)
class ClockingFigures:
    """The clocking bench's and the block characterisation's figures at one corner.

    f_centre_hz is the oscillator at the searched code, fine_step_ppm the fine step, proportional_ppm half the
    change from late to early with both banks voting together, latency_s the edge-sample-to-oscillator latency,
    current_a and swing_v the ring's supply current and swing. fine_table_hz, when given, holds the frequency at
    every fine code of the searched coarse code, and only its ratios are used.
    """

    f_centre_hz: float
    fine_step_ppm: float
    proportional_ppm: float
    latency_s: float
    current_a: float
    swing_v: float
    temperature_c: float = 27.0
    fine_table_hz: Optional[tuple] = None


_REQUIRED = {"f_centre_hz": "positive", "fine_step_ppm": "positive", "proportional_ppm": "positive",
             "latency_s": "not negative", "current_a": "positive", "swing_v": "positive"}


def read_figures(source):
    """ClockingFigures from a dict or a JSON file; a missing, non-numeric, non-finite or out-of-range figure fails."""
    name = "the clocking figures"
    if isinstance(source, (str, Path)):
        path = Path(source)
        name = str(path)
        if not path.is_file():
            raise FiguresError(f"clocking figures {path} are missing")
        try:
            source = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise FiguresError(f"{path} is not JSON: {error}") from None
    if not isinstance(source, dict):
        raise FiguresError(f"{name}: expected an object of named figures, got {type(source).__name__}")

    values = {}
    for key, rule in _REQUIRED.items():
        if key not in source:
            raise FiguresError(f"{name}: figure {key} is missing")
        values[key] = _checked_figure(name, key, source[key], rule)
    if "temperature_c" in source:
        values["temperature_c"] = _checked_figure(name, "temperature_c", source["temperature_c"], "finite")
        if values["temperature_c"] <= -273.15:
            raise FiguresError(f"{name}: temperature_c = {values['temperature_c']} is below absolute zero")
    if source.get("fine_table_hz") is not None:
        table = source["fine_table_hz"]
        if not isinstance(table, list) or len(table) < 2:
            raise FiguresError(f"{name}: fine_table_hz must be a list of at least two frequencies")
        values["fine_table_hz"] = tuple(_checked_figure(name, f"fine_table_hz[{code}]", value, "positive")
                                        for code, value in enumerate(table))
    return ClockingFigures(**values)


def _checked_figure(name, key, value, rule):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FiguresError(f"{name}: {key} is {value!r}, not a number")
    if not math.isfinite(value):
        raise FiguresError(f"{name}: {key} is {value}, not a finite number")
    if rule == "positive" and value <= 0:
        raise FiguresError(f"{name}: {key} = {value} must be positive")
    if rule == "not negative" and value < 0:
        raise FiguresError(f"{name}: {key} = {value} must not be negative")
    return float(value)


def period_jitter_s(figures):
    """Random jitter added to every clock period: sigma_T = sqrt(F · kT / (I · V · f0)), F = EXCESS_NOISE_FACTOR."""
    temperature_k = figures.temperature_c + 273.15
    power_w = figures.current_a * figures.swing_v
    return math.sqrt(EXCESS_NOISE_FACTOR * BOLTZMANN * temperature_k / (power_w * figures.f_centre_hz))


def latency_periods(latency_s):
    """Whole clock periods from an edge sample to the oscillator's change, rounded up."""
    return max(0, math.ceil(latency_s * NOMINAL_HZ - 1e-9))


def proportional_per_vote(figures):
    """p = proportional_ppm / 2 · 1e-6, so that both banks voting late raise the frequency by proportional_ppm."""
    return figures.proportional_ppm / 2 * 1e-6


def clamp_codes_for(fine_step_ppm, clamp_ppm=CLAMP_PPM):
    """Whole fine codes inside ±clamp_ppm of the searched code."""
    return max(1, min(FINE_MAX, int(clamp_ppm // fine_step_ppm)))


def fine_frequency_ratio(figures, code, searched_code):
    """f(code) / 1 GHz: f_centre · (1 + step · (code - searched)), or f_centre · table[code] / table[searched]."""
    code = np.asarray(code)
    centre = figures.f_centre_hz / NOMINAL_HZ
    if figures.fine_table_hz is None:
        return centre * (1 + figures.fine_step_ppm * 1e-6 * (code - searched_code))
    table = np.asarray(figures.fine_table_hz)
    return centre * table[code] / table[searched_code]


# vote probabilities

@dataclass(frozen=True)
class EdgeSamples:
    """The chance that each edge of the pattern votes late, tabulated along the bits and the phase error.

    The edge after bit n with the clock x UI late (clock late positive) sits at e = n + x, and
    late[round((e + 1/2) · TABLE_STEPS_PER_UI)] holds, for x from -1/2 in steps of 1/TABLE_STEPS_PER_UI,
      late_n(x) = E_tau[ Phi(±(s_n(x + tau) - offset) / sigma) ],  tau ~ N(0, rj),  + when bit n+1 is a one
      s_n(x) = sum_k (b_{n-k} - 1/2) · p(centre + ui/2 + spacing + x·ui + k·ui)
    and 0 where bit n+1 equals bit n. centre is pda's eye centre and spacing the edge clock's error against a
    quarter period. The chance of an early vote is the transition less late. The table ends with its first
    entry again, so that the last edge rounds up onto the first.
    """

    bits: np.ndarray = field(repr=False)
    late: np.ndarray = field(repr=False)
    noise_v: float
    rj_ui: float
    offset_v: float

    @property
    def transition(self):
        return (self.bits != np.roll(self.bits, -1)).astype(int)

    def index(self, edge_ui):
        """Table index of edge positions e = n + x in UI, taken modulo the pattern."""
        return (np.mod(np.asarray(edge_ui) + 0.5, len(self.bits)) * TABLE_STEPS_PER_UI + 0.5).astype(np.int64)


def edge_samples(analysis, bits=None, spacing_error_s=0.0, offset_v=0.0):
    """EdgeSamples from a pda.Analysis (its pulse, noise, random jitter and eye centre) over a pattern, PRBS7 else."""
    if not analysis.is_open:
        raise ValueError("the eye is closed at the target rate, so it has no centre for the CDR to hold")
    bits = np.array(prbs7(PERIOD) if bits is None else bits, dtype=int)
    if bits.ndim != 1 or len(bits) < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("the pattern is a list of at least two bits")
    if bits.all() or not bits.any():
        raise ValueError("the pattern has no transition, so the edge samples never vote")
    time, pulse, ui = analysis.time, analysis.pulse, analysis.ui
    if not math.isclose(ui, UI_S, rel_tol=1e-9):
        raise ValueError(f"the analysis runs at {ui * 1e12:g} ps a UI, not the loop's {UI_S * 1e12:g} ps")

    # phase steps, with a margin either side for the jitter's spread
    margin = int(TABLE_MARGIN_UI * TABLE_STEPS_PER_UI)
    phases = np.arange(-TABLE_STEPS_PER_UI // 2 - margin, TABLE_STEPS_PER_UI // 2 + margin) / TABLE_STEPS_PER_UI
    instants = analysis.centre_s + ui / 2 + spacing_error_s + phases * ui

    # every cursor in the record, folded onto one pattern period
    first = int(np.floor((time[0] - instants.max()) / ui))
    last = int(np.ceil((time[-1] - instants.min()) / ui))
    period = len(bits)
    folded = np.zeros((len(phases), period))
    for offset in range(first, last + 1):
        folded[:, offset % period] += np.interp(instants + offset * ui, time, pulse, left=0.0, right=0.0)
    symbols = bits - 0.5
    delay = (np.arange(period)[:, None] - np.arange(period)[None, :]) % period
    signal = (folded @ symbols[delay].T).T

    # noise at each phase, then the random jitter over the phase
    later = np.roll(bits, -1)
    distance = np.where(later == 1, 1.0, -1.0)[:, None] * (signal - offset_v)
    if analysis.noise_v > 0:
        late = special.ndtr(distance / analysis.noise_v)
    else:
        late = np.where(distance > 0, 1.0, np.where(distance < 0, 0.0, 0.5))
    rj_ui = analysis.rj_s / ui
    if rj_ui > 0:
        late = ndimage.gaussian_filter1d(late, rj_ui * TABLE_STEPS_PER_UI, axis=1, mode="nearest", truncate=10.0)
    late = np.where((bits != later)[:, None], late[:, margin:-margin], 0.0).ravel()
    return EdgeSamples(bits, np.append(late, late[0]), analysis.noise_v, rj_ui, float(offset_v))


def vote_probabilities(edges, phase_ui):
    """(P_late, P_early) of one bank's edge sample at a phase error, over the pattern's edges:

    P_late(x) = 1/N · sum_n late_n(x),  P_early(x) = D - P_late(x),  D = transitions / N
    """
    phase_ui = np.atleast_1d(np.asarray(phase_ui, dtype=float))
    edges_ui = np.arange(len(edges.bits))[None, :] + phase_ui[:, None]
    late = edges.late[edges.index(edges_ui)].mean(axis=1)
    return late, edges.transition.mean() - late


def lock_point(edges):
    """The phase error at which late and early votes are equally likely, in UI."""
    balance = lambda phase: float(np.subtract(*vote_probabilities(edges, phase))[0])
    reach = 0.5 - 1 / TABLE_STEPS_PER_UI
    if not balance(-reach) < 0 < balance(reach):
        raise ValueError("late and early do not balance between -0.5 UI and 0.5 UI")
    return float(optimize.brentq(balance, -reach, reach, xtol=0.1 / TABLE_STEPS_PER_UI))


# integral path

@dataclass(frozen=True)
class IntegralSettings:
    """searched_code is the frequency search's fine code, clamp_codes the clamp about it, gain_select the
    CDR_CONTROL field, pipeline_cycles the whole 250 MHz cycles the code waits before it reaches the oscillator
    beyond the first, and quiet_window the cycles without a toggle in a bank that mean no transitions."""

    searched_code: int = 256
    clamp_codes: int = 10
    gain_select: int = 4
    pipeline_cycles: int = 2
    quiet_window: int = 8

    def __post_init__(self):
        widest_clamp = (1 << (ACCUMULATOR_BITS - 1 - FRACTION_BITS)) - 1
        for name, low, high in (("searched_code", 0, FINE_MAX), ("clamp_codes", 1, widest_clamp),
                                ("gain_select", 0, (1 << GAIN_SELECT_BITS) - 1), ("pipeline_cycles", 0, 64),
                                ("quiet_window", 1, 1 << 16)):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not low <= value <= high:
                raise ValueError(f"{name} is a whole number from {low} to {high}, not {value!r}")


class IntegralPath:
    """Bit-exact reference of the integral path, one step a 250 MHz cycle, for one or more independent columns.

    Words: early and late are 4-bit counts (0 to 8); late - early is 5-bit signed; the increment
    (late - early) · 2^gain_select is 12-bit signed; the accumulator is 22-bit two's complement with
    FRACTION_BITS = 12 fraction bits, summed in 23 bits and then saturated to ±clamp_codes · 2^12, so it never
    wraps; each quiet counter saturates at quiet_window; the fine code is 9 bits, saturated to 0 and 511.

    At the end of cycle j, in this order:
      1. quiet_b = 0 if bank b toggled in cycle j, else min(quiet_b + 1, quiet_window), for both banks
      2. frozen = quiet_even == quiet_window or quiet_odd == quiet_window, from the counts of step 1
      3. accumulator = 0 on lost lock; else unchanged when frozen; else
         clamp(accumulator + (late - early) · 2^gain_select, -clamp_codes · 2^12, clamp_codes · 2^12)
      4. code = clamp(searched_code + floor(accumulator / 2^12), 0, 511), floor being the arithmetic shift
      5. the oscillator runs at that code from cycle j + 1 + pipeline_cycles
    Reset clears the counters and the accumulator and fills the pipeline with the searched code.
    """

    def __init__(self, settings, columns=1):
        self.settings = settings
        shape = (columns,)
        self.quiet_even = np.zeros(shape, dtype=np.int64)
        self.quiet_odd = np.zeros(shape, dtype=np.int64)
        self.accumulator = np.zeros(shape, dtype=np.int64)
        self.frozen = np.zeros(shape, dtype=bool)
        self.code = np.full(shape, settings.searched_code, dtype=np.int64)
        self.pipeline = [self.code.copy() for _ in range(settings.pipeline_cycles)]

    def step(self, early, late, toggled_even, toggled_odd, lost_lock=False):
        """One cycle's update; returns the fine code the oscillator runs at in the next cycle."""
        early, late = _checked_counts(early), _checked_counts(late)
        flags = [np.asarray(flag, dtype=bool) for flag in (toggled_even, toggled_odd, lost_lock)]
        return self._advance(early, late, *flags)

    def _advance(self, early, late, toggled_even, toggled_odd, lost_lock=False):
        settings = self.settings
        window = settings.quiet_window
        limit = settings.clamp_codes << FRACTION_BITS

        # quiet counters and freeze
        self.quiet_even = np.where(toggled_even, 0, np.minimum(self.quiet_even + 1, window))
        self.quiet_odd = np.where(toggled_odd, 0, np.minimum(self.quiet_odd + 1, window))
        self.frozen = (self.quiet_even == window) | (self.quiet_odd == window)

        # accumulator
        increment = (late - early) << settings.gain_select
        moved = np.minimum(np.maximum(self.accumulator + increment, -limit), limit)
        self.accumulator = np.where(lost_lock, 0, np.where(self.frozen, self.accumulator, moved))

        # fine code and its pipeline
        self.code = np.minimum(np.maximum(settings.searched_code + (self.accumulator >> FRACTION_BITS), 0), FINE_MAX)
        self.pipeline.append(self.code)
        return self.pipeline.pop(0)


def _checked_counts(count):
    count = np.asarray(count, dtype=np.int64)
    if np.any(count < 0) or np.any(count > 2 * PERIODS_PER_CYCLE):
        raise ValueError(f"a cycle's vote count is 0 to {2 * PERIODS_PER_CYCLE}, not {count}")
    return count


def cycle_votes(data_even, edge_even, data_odd, edge_odd, previous=(0, 0, 0, 0)):
    """Early and late counts and bank toggles of one cycle from 4-bit words (lane i = bit i, time order
    e0 o0 e1 o1 e2 o2 e3 o3), and the state the next cycle needs.

    The even edge of lane i lies between e_i and o_i, the odd edge of lane i between o_i and e_i+1. The odd
    edge of lane 3 lies between this cycle's o3 and the next cycle's e0, so its vote counts in the next cycle.
    A transition votes late when its edge bit equals the later bit and early when it equals the earlier one.
    previous is (e3, o3, edge o3) of the cycle before and whether it had an edge pending (0 after reset).
    Returns (early, late, toggled_even, toggled_odd, next_previous).
    """
    bit = lambda word, lane: (word >> lane) & 1
    last_even, last_odd, last_edge, pending = previous
    pairs = [(last_odd, last_edge, bit(data_even, 0))] if pending else []
    for lane in range(4):
        pairs.append((bit(data_even, lane), bit(edge_even, lane), bit(data_odd, lane)))
        if lane < 3:
            pairs.append((bit(data_odd, lane), bit(edge_odd, lane), bit(data_even, lane + 1)))
    early = sum(1 for before, edge, after in pairs if before != after and edge == before)
    late = sum(1 for before, edge, after in pairs if before != after and edge == after)

    even = ([last_even] if pending else []) + [bit(data_even, lane) for lane in range(4)]
    odd = ([last_odd] if pending else []) + [bit(data_odd, lane) for lane in range(4)]
    toggled_even = any(a != b for a, b in zip(even, even[1:]))
    toggled_odd = any(a != b for a, b in zip(odd, odd[1:]))
    return early, late, toggled_even, toggled_odd, (bit(data_even, 3), bit(data_odd, 3), bit(edge_odd, 3), 1)


# loop

@dataclass(frozen=True)
class Loop:
    """The CDR at one corner: the oscillator's figures, the edge samples, and the integral path (None: off).

    swapped exchanges early and late in both paths, as a bank wired the wrong way round would.
    """

    figures: ClockingFigures
    edges: EdgeSamples
    integral: Optional[IntegralSettings] = IntegralSettings()
    swapped: bool = False

    def __post_init__(self):
        if self.figures.fine_table_hz is not None and self.integral is not None:
            if len(self.figures.fine_table_hz) != FINE_MAX + 1:
                raise ValueError(f"the fine table needs {FINE_MAX + 1} codes, not {len(self.figures.fine_table_hz)}")

    @property
    def searched_code(self):
        return self.integral.searched_code if self.integral is not None else 0


@dataclass(frozen=True)
class DataPhase:
    """The data's phase in UI against a 2 Gb/s grid after u UI, one case for each offset and amplitude:

    theta(u) = -offset · u - ramp · u^2 / 2 + A/2 · sin(2 pi f_sj · u · UI)

    offset in ppm of the data rate (positive: data faster), ramp in ppm a UI, A in UI peak to peak.
    """

    offset_ppm: np.ndarray
    sj_uipp: np.ndarray
    sj_hz: float = 0.0
    ramp_ppm_per_ui: float = 0.0

    @classmethod
    def cases(cls, offset_ppm=0.0, sj_uipp=0.0, sj_hz=0.0, ramp_ppm_per_ui=0.0):
        offset, amplitude = np.broadcast_arrays(np.atleast_1d(np.asarray(offset_ppm, dtype=float)),
                                                np.atleast_1d(np.asarray(sj_uipp, dtype=float)))
        return cls(offset.copy(), amplitude.copy(), float(sj_hz), float(ramp_ppm_per_ui))

    def at(self, ui):
        ui = np.asarray(ui, dtype=float)[..., None]
        return (-self.offset_ppm * 1e-6 * ui - self.ramp_ppm_per_ui * 1e-6 * ui**2 / 2
                + self.sj_uipp / 2 * np.sin(2 * np.pi * self.sj_hz * ui * UI_S))


@dataclass
class Run:
    """Per case and seed (arrays [case, seed]): the first UI at which |phase error| reaches SLIP_UI (NaN: none),
    the UI at which lock began (NaN: none), and the phase error's statistics from settle_ui on, in UI.
    With record, phase holds the error at every period and fine, early and late every cycle ([time, column])."""

    seeds: dict
    slip_ui: np.ndarray
    lock_ui: np.ndarray
    peak_ui: np.ndarray
    mean_ui: np.ndarray
    rms_ui: np.ndarray
    low_ui: np.ndarray
    high_ui: np.ndarray
    phase: Optional[np.ndarray] = field(default=None, repr=False)
    fine: Optional[np.ndarray] = field(default=None, repr=False)
    early: Optional[np.ndarray] = field(default=None, repr=False)
    late: Optional[np.ndarray] = field(default=None, repr=False)

    @property
    def slipped(self):
        return ~np.isnan(self.slip_ui)

    @property
    def locked(self):
        return ~np.isnan(self.lock_ui)


def run(loop, data, seeds=None, ui=HOLD_UI, initial_phase_ui=0.0, settle_ui=0, record=False):
    """Run the loop for ui UI from a phase error of initial_phase_ui with the oscillator at the searched code.

    Every clock period k, for each bank b (even b = 0, odd b = 1), with phi[k] = theta[k] - theta_data(2k):
      the edge sampled sits at e = 2k + b + phi[k], after bit n = round(e), at x = e - n
      v_b[k] = +1 (late) with probability late_n(x), else -1 (early) at a transition, else 0
      f[k] = f_int[k] · (1 + p · (v_even[k - L] + v_odd[k - L]))
      theta[k + 1] = theta[k] - 2 · (f[k] / 1 GHz - 1) + sigma_T / UI · z,  z ~ N(0, 1)
    and at the end of every fourth period the integral path steps on the cycle's counts and sets f_int.
    """
    seeds = SEEDS if seeds is None else dict(seeds)
    if not seeds:
        raise ValueError("a run needs at least one seed")
    if not abs(initial_phase_ui) < 0.5:
        raise ValueError(f"the initial phase error lies within ±0.5 UI, not {initial_phase_ui}")
    periods = int(ui) // UI_PER_PERIOD
    if periods < PERIODS_PER_CYCLE:
        raise ValueError(f"a run of {ui} UI is shorter than one 250 MHz cycle")

    edges, figures = loop.edges, loop.figures
    cases, count = len(data.offset_ppm), len(seeds)
    columns = cases * count
    seed_of_column = np.tile(np.arange(count), cases)
    generators = [np.random.default_rng(seed) for seed in seeds.values()]

    p = proportional_per_vote(figures)
    latency = latency_periods(figures.latency_s)
    jitter_ui = period_jitter_s(figures) / UI_S
    polarity = -1 if loop.swapped else 1
    pattern = len(edges.bits)
    early_vote = -polarity * np.append(np.repeat(edges.transition, TABLE_STEPS_PER_UI), edges.transition[0])
    banks = np.arange(2)[:, None]

    # state
    theta = np.full(columns, float(initial_phase_ui))
    history = np.zeros((latency + 1, columns))
    integral = IntegralPath(loop.integral, columns) if loop.integral is not None else None
    ratio = np.full(columns, float(fine_frequency_ratio(figures, loop.searched_code, loop.searched_code)))
    drift, slope = UI_PER_PERIOD * (1 - ratio), UI_PER_PERIOD * p * ratio
    period_votes = np.zeros((PERIODS_PER_CYCLE, 2, columns), dtype=np.int64)
    cycle_bits = np.zeros((PERIODS_PER_CYCLE, 2, columns), dtype=np.int64)
    carried = np.zeros(columns, dtype=np.int64)
    last_bits = np.zeros((2, columns), dtype=np.int64)

    # results
    tracker = _Tracker(columns, lock_point(edges), settle_ui // UI_PER_PERIOD)
    traces = dict(phase=[], fine=[], early=[], late=[]) if record else None

    for start in range(0, periods, BLOCK_PERIODS):
        length = min(BLOCK_PERIODS, periods - start)
        draws = [(g.random((length, 2)), g.standard_normal(length)) for g in generators]
        uniform = np.stack([d[0] for d in draws], axis=-1)[..., seed_of_column]
        walk = np.stack([d[1] for d in draws], axis=-1)[..., seed_of_column] * jitter_ui
        data_phase = np.repeat(data.at(UI_PER_PERIOD * np.arange(start, start + length)), count, axis=-1)
        block_phase = np.empty((length, columns))

        for i in range(length):
            k = start + i
            phi = theta - data_phase[i]
            block_phase[i] = phi

            # votes
            edge = np.mod(phi + (UI_PER_PERIOD * k + 0.5) + banks, pattern)
            index = (edge * TABLE_STEPS_PER_UI + 0.5).astype(np.int64)
            votes = np.where(uniform[i] < edges.late[index], polarity, early_vote[index])

            # proportional path and oscillator
            history[k % (latency + 1)] = votes.sum(axis=0)
            theta = theta + drift - slope * history[(k - latency) % (latency + 1)] + walk[i]

            if integral is None:
                continue
            phase_in_cycle = k % PERIODS_PER_CYCLE
            period_votes[phase_in_cycle] = votes
            cycle_bits[phase_in_cycle] = edges.bits[index // TABLE_STEPS_PER_UI % pattern]
            if phase_in_cycle < PERIODS_PER_CYCLE - 1:
                continue

            # counts: every even edge of the cycle, and the odd edges from the one carried over to the third
            counted = np.concatenate([period_votes[:, 0], carried[None], period_votes[:-1, 1]])
            early, late_count = (counted < 0).sum(axis=0), (counted > 0).sum(axis=0)
            carried = period_votes[-1, 1].copy()
            toggled = (np.diff(np.concatenate([last_bits[None], cycle_bits]), axis=0) != 0).any(axis=0)
            last_bits = cycle_bits[-1].copy()

            applied = integral._advance(early, late_count, toggled[0], toggled[1])
            ratio = fine_frequency_ratio(figures, applied, loop.searched_code)
            drift, slope = UI_PER_PERIOD * (1 - ratio), UI_PER_PERIOD * p * ratio
            if record:
                traces["fine"].append(applied)
                traces["early"].append(early)
                traces["late"].append(late_count)

        tracker.add(start, block_phase)
        if record:
            traces["phase"].append(block_phase)
        if tracker.all_slipped():
            break

    shape = (cases, count)
    result = Run(seeds, *(value.reshape(shape) for value in tracker.results()))
    if record:
        result.phase = np.concatenate(traces["phase"])
        for name in ("fine", "early", "late"):
            if traces[name]:
                setattr(result, name, np.array(traces[name]))
    return result


class _Tracker:
    """Slip, lock and the phase error's statistics, gathered a block at a time."""

    def __init__(self, columns, lock_centre, settle_periods):
        self.lock_centre = lock_centre
        self.settle = settle_periods
        self.dwell = LOCK_DWELL_UI // UI_PER_PERIOD
        self.slip = np.full(columns, np.nan)
        self.lock = np.full(columns, np.nan)
        self.last_out = np.full(columns, -1)
        self.count = np.zeros(columns)
        self.total = np.zeros(columns)
        self.squares = np.zeros(columns)
        self.peak = np.zeros(columns)
        self.low = np.full(columns, np.inf)
        self.high = np.full(columns, -np.inf)

    def add(self, start, phase):
        periods = start + np.arange(len(phase))[:, None]

        # slip: the phase error reaches ±1 UI from the bit the clock started on
        slipping = np.abs(phase) >= SLIP_UI
        first = np.where(slipping.any(axis=0), periods[np.argmax(slipping, axis=0), 0], -1)
        new = np.isnan(self.slip) & (first >= 0)
        self.slip[new] = UI_PER_PERIOD * first[new]

        # lock: from the period after the last one outside the window, once the dwell has passed
        outside = np.abs(phase - np.rint(phase) - self.lock_centre) > LOCK_WINDOW_UI
        last_out = np.maximum(self.last_out, np.maximum.accumulate(np.where(outside, periods, -1), axis=0))
        settled = periods - last_out >= self.dwell
        found = np.isnan(self.lock) & settled.any(axis=0)
        first_settled = np.argmax(settled, axis=0)
        self.lock[found] = UI_PER_PERIOD * (last_out[first_settled, np.arange(phase.shape[1])][found] + 1)
        self.last_out = last_out[-1]

        # statistics from the settle period on
        kept = phase[periods[:, 0] >= self.settle]
        if len(kept):
            self.count += len(kept)
            self.total += kept.sum(axis=0)
            self.squares += (kept**2).sum(axis=0)
            self.peak = np.maximum(self.peak, np.abs(kept).max(axis=0))
            self.low = np.minimum(self.low, kept.min(axis=0))
            self.high = np.maximum(self.high, kept.max(axis=0))

    def all_slipped(self):
        return not np.isnan(self.slip).any()

    def results(self):
        """The statistics are NaN in a column that ended before its settle time."""
        kept = self.count > 0
        count = np.where(kept, self.count, 1)
        mean = np.where(kept, self.total / count, np.nan)
        rms = np.sqrt(np.maximum(self.squares / count - mean**2, 0.0))
        peak = np.where(kept, self.peak, np.nan)
        low, high = np.where(kept, self.low, np.nan), np.where(kept, self.high, np.nan)
        return self.slip, self.lock, peak, mean, rms, low, high


# results

@dataclass(frozen=True)
class LockTime:
    """Clock periods and UI from the start to lock, the worst seed's; None when some seed never locks."""

    periods: Optional[int]
    ui: Optional[int]
    per_seed_ui: dict


def lock_time(loop, seeds=None, ui=HOLD_UI, initial_phase_ui=0.25, offset_ppm=0.0):
    """Time to lock from an initial phase error and a data offset, the oscillator at the searched code.

    Lock begins at the first period from which the phase error, about its nearest lock point, stays within
    ±LOCK_WINDOW_UI for LOCK_DWELL_UI.
    """
    result = run(loop, DataPhase.cases(offset_ppm), seeds, ui, initial_phase_ui)
    per_seed = {name: None if np.isnan(value) else int(value) for name, value in zip(result.seeds, result.lock_ui[0])}
    if any(value is None for value in per_seed.values()):
        return LockTime(None, None, per_seed)
    worst = max(per_seed.values())
    return LockTime(worst // UI_PER_PERIOD, worst, per_seed)


@dataclass(frozen=True)
class HeldOffset:
    """The largest data offset held without a slip by every seed: faster and slower data, and either way."""

    either_way_ppm: float
    faster_ppm: float
    slower_ppm: float


def largest_offset(loop, seeds=None, ui=HOLD_UI, limit_ppm=8000.0, resolution_ppm=10.0, count=16,
                   initial_phase_ui=0.0):
    """Largest offset of the data rate from 2 Gb/s, each way, held for ui UI with no slip at any seed.

    The search refines a grid of count offsets at a time and takes the largest offset below the first that
    fails, so it assumes that every smaller offset is held too; limit_ppm means that every grid offset held.
    """
    def held(candidates):
        signed = np.concatenate([candidates[0], -candidates[1]])
        result = run(loop, DataPhase.cases(signed), seeds, ui, initial_phase_ui)
        passing = ~result.slipped.any(axis=1)
        return [passing[:len(candidates[0])], passing[len(candidates[0]):]]

    faster, slower = _largest_passing(held, [limit_ppm, limit_ppm], resolution_ppm, count)
    return HeldOffset(float(min(faster, slower)), float(faster), float(slower))


def jitter_tolerance(loop, frequency_hz, opening_ui, seeds=None, ui=HOLD_UI, settle_ui=SETTLE_UI, limit_uipp=20.0,
                     resolution_uipp=0.01, count=16):
    """Largest sinusoidal jitter at frequency_hz, UI pp, for which opening_ui - 2 · max|phi| stays above zero
    from settle_ui on at every seed, with no slip; opening_ui is pda's opening at 1e-12."""
    if frequency_hz <= 0:
        raise ValueError(f"the jitter frequency must be positive, not {frequency_hz}")

    def tolerated(candidates):
        result = run(loop, DataPhase.cases(0.0, candidates[0], frequency_hz), seeds, ui, settle_ui=settle_ui)
        margin = opening_ui - 2 * result.peak_ui
        return [((margin > 0) & ~result.slipped).all(axis=1)]

    return float(_largest_passing(tolerated, [limit_uipp], resolution_uipp, count)[0])


@dataclass(frozen=True)
class Dither:
    """The phase error at lock without jitter, worst seed: rms about its mean, peak to peak, and the mean."""

    rms_ps: float
    peak_to_peak_ps: float
    mean_ps: float


def dither(loop, seeds=None, ui=HOLD_UI, settle_ui=SETTLE_UI, initial_phase_ui=0.0):
    """Dither of the phase error from settle_ui on, every seed locked by then and none slipping."""
    result = _locked_run(loop, seeds, ui, settle_ui, initial_phase_ui)
    to_ps = UI_S * 1e12
    worst_mean = result.mean_ui.flat[np.argmax(np.abs(result.mean_ui))]
    return Dither(float(result.rms_ui.max() * to_ps), float((result.high_ui - result.low_ui).max() * to_ps),
                  float(worst_mean * to_ps))


def opening_with_cdr(loop, opening_ui, seeds=None, ui=HOLD_UI, settle_ui=SETTLE_UI, initial_phase_ui=0.0):
    """pda's opening at 1e-12 less 2 · max|phi| at lock, the CDR's static error and dither, at least 0."""
    result = _locked_run(loop, seeds, ui, settle_ui, initial_phase_ui)
    return max(0.0, float(opening_ui - 2 * result.peak_ui.max()))


def _locked_run(loop, seeds, ui, settle_ui, initial_phase_ui):
    result = run(loop, DataPhase.cases(), seeds, ui, initial_phase_ui, settle_ui)
    if result.slipped.any() or not result.locked.all() or np.nanmax(result.lock_ui) > settle_ui:
        raise ValueError(f"some seed slips or has not locked by {settle_ui} UI, so the loop has no dither to give")
    return result


def _largest_passing(passes, limits, resolution, count):
    """For each search, the largest value in [0, limit] below the first failing one of a grid, refined until the
    bracket is at most resolution wide. passes takes a list of candidate arrays and returns one of booleans."""
    low = [0.0] * len(limits)
    high = [float(limit) for limit in limits]
    while any(h - l > resolution for l, h in zip(low, high)):
        open_searches = [s for s in range(len(limits)) if high[s] - low[s] > resolution]
        grids = [np.linspace(low[s], high[s], count + 1)[1:] if s in open_searches else np.zeros(0)
                 for s in range(len(limits))]
        verdicts = passes(grids)
        for s in open_searches:
            failing = np.flatnonzero(~np.asarray(verdicts[s]))
            if len(failing) == 0:
                low[s] = high[s]
                continue
            first = failing[0]
            if first > 0:
                low[s] = grids[s][first - 1]
            high[s] = grids[s][first]
    return low
