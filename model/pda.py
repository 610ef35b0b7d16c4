"""Peak-distortion analysis of the pulse response at the slicer input, with its voltage and timing budgets."""

from dataclasses import dataclass, field
from typing import Optional

import numpy as np
from scipy import optimize, special

from kaipra.bits import checked_waveform
from kaipra.eye import Eye
from kaipra.prbs import PERIOD, prbs7

WINDOW_UI = 16
PRE_CURSORS = 2
RUN_BITS = 32
RJ_S = 3e-12
TARGET_BER = 1e-12

# Default phase sweep, centred on the pulse peak
SWEEP_UI = 1.0
SWEEP_STEP_UI = 1 / 250

# The jitter average runs over ±10 standard deviations in bins of a twentieth, narrow enough to follow a
# sharp eye edge. The 1.5e-23 of the Gaussian beyond that goes to the end bins, so rates below about 1e-23
# are not resolved.
JITTER_SPAN = 10.0
JITTER_BINS = 400

# Rates are handled as logarithms. We floor them here only for the root search, which needs finite values.
LOG_FLOOR = -1e4


def q_factor(ber):
    """Q = Q^-1(ber), where Q(x) = erfc(x/sqrt 2)/2 is the Gaussian tail. Q(1e-12) = 7.034."""
    return float(-special.ndtri(_checked_rate(ber)))


# A pulse is (time, pulse), the response to one bit against all zeros with a one positive, on a time axis in
# seconds from the start of that bit. A phase is a sampling instant on that axis, and the signal about the
# threshold is s(t) = sum_k (b_k - 1/2) p(t - k·ui). When the record begins at or before the bit, the pulse is
# taken as zero before its first point, because the response is causal.

# cursors

def cursors(time, pulse, phase, ui, window_ui=WINDOW_UI, pre_cursors=PRE_CURSORS):
    """Cursors c_k = p(phase + k·ui) over the window, for k = -pre_cursors ... window_ui - pre_cursors - 1.

    The window holds pre_cursors pre-cursors, the main cursor c_0 and window_ui - pre_cursors - 1
    post-cursors (2, 1 and 13 by default). Cursors further out belong to the wander term.
    Returns (k, c) as arrays.
    """
    time, pulse = _checked_pulse(time, pulse)
    ui = _positive("ui", ui)
    offsets = _window_offsets(window_ui, pre_cursors)
    phase = _finite("phase", phase)
    return offsets, _sample(time, pulse, phase + offsets * ui, "the cursor window")


def worst_case_eye(time, pulse, phases, ui, window_ui=WINDOW_UI, pre_cursors=PRE_CURSORS):
    """Worst-case inner eye e = c_0 - sum_{k != 0} |c_k| over the window, at each phase (volts).

    The worst one lies e/2 above the threshold and the worst zero e/2 below it. Returns a float for a
    single phase and an array otherwise.
    """
    time, pulse = _checked_pulse(time, pulse)
    ui = _positive("ui", ui)
    offsets = _window_offsets(window_ui, pre_cursors)
    phases = _finite("phases", phases)
    return _shape_like(phases, _inner_eye(time, pulse, phases, ui, offsets))


def wander(time, pulse, phase, ui, window_ui=WINDOW_UI, run_bits=RUN_BITS, pre_cursors=PRE_CURSORS):
    """Shift of the signal toward the threshold after run_bits identical bits, from the cursors beyond the window.

    w = 1/2 · sum_{k = window_ui - pre_cursors}^{run_bits - 1} |c_k|

    These are the bits of the run that the window does not see (cursors 14 to 31 by default). Each bit
    contributes (b - 1/2)·c_k about the threshold, hence the half, so w is in the same units as the half eye.
    Returns a float for a single phase and an array otherwise.
    """
    time, pulse = _checked_pulse(time, pulse)
    ui = _positive("ui", ui)
    offsets = _tail_offsets(window_ui, pre_cursors, run_bits)
    phases = _finite("phase", phase)
    return _shape_like(phases, _tail_shift(time, pulse, phases, ui, offsets))


# PRBS7 eye

def prbs7_eye(time, pulse, ui, phases):
    """Noiseless eye of periodic PRBS7 built from the pulse by superposition.

    Bit n of the 127 sits at s_n = sum_k (b_{(n-k) mod 127} - 1/2) p(phase + k·ui) about the average,
    summed over every k whose instant falls within the record, so the whole pulse takes part. The height is
    min_{b_n = 1} s_n - max_{b_n = 0} s_n, as kaipra.eye measures a transistor lane.
    Returns a kaipra.eye.Eye with the height at every phase and the best.
    """
    time, pulse = _checked_pulse(time, pulse)
    ui = _positive("ui", ui)
    phases = np.atleast_1d(_finite("phases", phases))
    if phases.ndim != 1 or len(phases) == 0:
        raise ValueError("phases must be a non-empty list of sampling instants")
    if phases.min() < time[0] or phases.max() > time[-1]:
        raise ValueError("every phase must fall within the pulse record")

    # every cursor in the record
    first = int(np.floor((time[0] - phases.max()) / ui))
    last = int(np.ceil((time[-1] - phases.min()) / ui))
    offsets = np.arange(first, last + 1)
    values = np.interp(phases[:, None] + offsets * ui, time, pulse, left=0.0, right=0.0)

    # cursors folded onto one period
    folded = np.zeros((len(phases), PERIOD))
    np.add.at(folded, (slice(None), offsets % PERIOD), values)

    bits = np.array(prbs7(PERIOD))
    symbols = bits - 0.5
    delay = (np.arange(PERIOD)[:, None] - np.arange(PERIOD)[None, :]) % PERIOD
    levels = folded @ symbols[delay].T

    heights = levels[:, bits == 1].min(axis=1) - levels[:, bits == 0].max(axis=1)
    best = int(np.argmax(heights))
    return Eye(float(heights[best]), float(phases[best]), heights, phases)


# budgets

@dataclass
class VerticalBudget:
    """Half eye about the threshold at one phase and what closes it, in volts at the target rate.

    signal = c_0/2, isi = sum_{k != 0} |c_k|/2 over the window, noise = Q·sigma, and
    margin = signal - isi - noise - offset - sensitivity - wander.
    """

    phase_s: float
    signal_v: float
    isi_v: float
    noise_v: float
    offset_v: float
    sensitivity_v: float
    wander_v: float
    margin_v: float


@dataclass
class TimingBudget:
    """Horizontal closure in UI at the target rate.

    isi is 1 less the width over which the worst-case eye e is open. threshold is the further width lost
    where e/2 no longer clears offset + sensitivity + wander. At an edge whose distance d falls with slope s,
    noise acts as a timing jitter sigma/|s|, which adds to the random jitter in quadrature, so the edge moves
    in by Q·sqrt(rj^2 + (sigma/s)^2). random_jitter and noise_jitter give the two parts alone, summed over
    both edges, and jitter the combined figure. opening = 1 - isi - threshold - jitter, at least 0.
    The jitter terms are None when the eye never clears the threshold.
    """

    isi_ui: float
    threshold_ui: float
    random_jitter_ui: float
    noise_jitter_ui: Optional[float]
    jitter_ui: Optional[float]
    opening_ui: float


@dataclass
class Analysis:
    """Peak-distortion result for one pulse, with the settings it was made with.

    eye_v is the worst-case inner eye at each phase and error_rate the bit error rate there. The eye is
    open at the target rate from left_s to right_s, and opening_ui is that width. A closed eye has an
    opening of 0 and no edges.
    """

    phases: np.ndarray = field(repr=False)
    eye_v: np.ndarray = field(repr=False)
    error_rate: np.ndarray = field(repr=False)
    opening_ui: float
    left_s: Optional[float]
    right_s: Optional[float]
    centre_s: Optional[float]

    time: np.ndarray = field(repr=False)
    pulse: np.ndarray = field(repr=False)
    ui: float
    noise_v: float
    offset_v: float
    sensitivity_v: float
    wander_v: Optional[float]
    rj_s: float
    target_ber: float
    window_ui: int
    pre_cursors: int
    run_bits: int

    @property
    def is_open(self):
        return self.left_s is not None

    def ber(self, phase):
        """Bit error rate at a sampling phase, with Gaussian noise and Gaussian random jitter.

        BER(phase) = min(1/2, E_tau[ Q(d(phase + tau) / sigma) ]),  tau ~ N(0, rj^2),
        d = e/2 - offset - sensitivity - wander.

        The average is taken in the log domain over bins of exact Gaussian mass, so rates keep their value
        down to about 1e-23. A closed eye decides at random, which caps the rate at one half.
        Returns a float for a single phase and an array otherwise.
        """
        phases = _finite("phase", phase)
        return _shape_like(phases, np.exp(self._log_rate(np.atleast_1d(phases))))

    def margins(self, phase):
        """(phase - left_s, right_s - phase) in seconds, negative for the edge that the phase lies beyond.

        Returns (None, None) when the eye is closed at the target rate.
        """
        phase = _finite("phase", phase)
        if not self.is_open:
            return None, None
        return float(phase - self.left_s), float(self.right_s - phase)

    def vertical(self, phase):
        """VerticalBudget at one sampling phase."""
        phase = float(_finite("phase", phase))
        offsets = _window_offsets(self.window_ui, self.pre_cursors)
        values = _sample(self.time, self.pulse, phase + offsets * self.ui, "the cursor window")
        main = float(values[offsets == 0][0])
        signal, isi = main / 2, float(np.sum(np.abs(values[offsets != 0]))) / 2
        noise = q_factor(self.target_ber) * self.noise_v
        wander_v = float(self._wander(np.array([phase]))[0])
        margin = signal - isi - noise - self.offset_v - self.sensitivity_v - wander_v
        return VerticalBudget(phase, signal, isi, noise, self.offset_v, self.sensitivity_v, wander_v, margin)

    def timing(self):
        """TimingBudget over the analysed phases."""
        q = q_factor(self.target_ber)
        eye_span = _open_span(self.phases, self.eye_v)
        distance = self._distance(self.phases)
        clear_span = _open_span(self.phases, distance)
        eye_width = 0.0 if eye_span is None else eye_span[1] - eye_span[0]
        clear_width = 0.0 if clear_span is None else clear_span[1] - clear_span[0]
        isi = 1 - eye_width / self.ui
        threshold = (eye_width - clear_width) / self.ui
        random_jitter = 2 * q * self.rj_s / self.ui
        if clear_span is None:
            return TimingBudget(isi, threshold, random_jitter, None, None, 0.0)

        # edge slopes
        first, last = clear_span[2:]
        slopes = [
            (distance[first] - distance[first - 1]) / (self.phases[first] - self.phases[first - 1]),
            (distance[last + 1] - distance[last]) / (self.phases[last + 1] - self.phases[last]),
        ]
        noise_times = [self.noise_v / abs(slope) for slope in slopes]
        noise_jitter = q * sum(noise_times) / self.ui
        jitter = q * sum(np.hypot(self.rj_s, noise_time) for noise_time in noise_times) / self.ui
        opening = max(0.0, 1 - isi - threshold - jitter)
        return TimingBudget(float(isi), float(threshold), random_jitter, float(noise_jitter), float(jitter),
                            float(opening))

    # equations

    def _wander(self, phases):
        if self.wander_v is not None:
            return np.full(np.shape(phases), self.wander_v)
        offsets = _tail_offsets(self.window_ui, self.pre_cursors, self.run_bits)
        return _tail_shift(self.time, self.pulse, phases, self.ui, offsets)

    def _distance(self, phases):
        offsets = _window_offsets(self.window_ui, self.pre_cursors)
        half_eye = _inner_eye(self.time, self.pulse, phases, self.ui, offsets) / 2
        return half_eye - self.offset_v - self.sensitivity_v - self._wander(phases)

    def _log_rate(self, phases):
        if self.rj_s == 0:
            log_rate = _log_q(self._distance(phases), self.noise_v)
        else:
            # d is found once on a grid of bin centres anchored at t = 0 and shared by every phase, so a
            # phase gets the same rate whichever sweep it is part of.
            step = 2 * JITTER_SPAN * self.rj_s / JITTER_BINS
            first = np.floor((phases - JITTER_SPAN * self.rj_s) / step).astype(int)
            low = first.min()
            grid = np.arange(low, first.max() + JITTER_BINS + 1) * step
            log_q = _log_q(self._distance(grid), self.noise_v)

            # Gaussian mass of each bin about each phase. The end bins reach to infinity, so the masses
            # sum to exactly one.
            index = first[:, None] - low + np.arange(JITTER_BINS + 1)
            shifts = grid[index] - phases[:, None]
            lower, upper = (shifts - step / 2) / self.rj_s, (shifts + step / 2) / self.rj_s
            lower[:, 0], upper[:, -1] = -np.inf, np.inf
            log_mass = _log_gaussian_mass(lower, upper)
            log_rate = special.logsumexp(log_q[index] + log_mass, axis=1)
        return np.minimum(log_rate, np.log(0.5))

    def _edge(self, outside, inside):
        target = np.log(self.target_ber)
        crossing = lambda phase: max(float(self._log_rate(np.array([phase]))[0]), LOG_FLOOR) - target
        low, high = sorted((outside, inside))
        return float(optimize.brentq(crossing, low, high, xtol=1e-16, rtol=1e-12))


def analyse(time, pulse, ui, noise_v, offset_v, sensitivity_v, wander_v=None, rj_s=RJ_S, target_ber=TARGET_BER,
            phases=None, window_ui=WINDOW_UI, pre_cursors=PRE_CURSORS, run_bits=RUN_BITS):
    """Worst-case eye, error rate and opening at the target rate over a sweep of sampling phases.

    noise_v is the output noise (V rms), offset_v and sensitivity_v the slicer's figures at this code's
    common mode (the offset's magnitude is used, since either sign closes one side), and wander_v the
    shift after a long run. Without wander_v the pulse's own tail gives it at each phase (see wander).
    The default sweep covers 1 UI either side of the pulse peak in steps of ui/250.
    Returns an Analysis.
    """
    time, pulse = _checked_pulse(time, pulse)
    ui = _positive("ui", ui)
    noise_v = _not_negative("noise_v", noise_v)
    offset_v = abs(_finite("offset_v", offset_v))
    sensitivity_v = _not_negative("sensitivity_v", sensitivity_v)
    wander_v = None if wander_v is None else _not_negative("wander_v", wander_v)
    rj_s = _not_negative("rj_s", rj_s)
    target_ber = _checked_rate(target_ber)
    window = _window_offsets(window_ui, pre_cursors)
    tail = _tail_offsets(window_ui, pre_cursors, run_bits)

    if phases is None:
        peak = time[np.argmax(pulse)]
        count = int(round(2 * SWEEP_UI / SWEEP_STEP_UI))
        phases = peak + ui * np.linspace(-SWEEP_UI, SWEEP_UI, count + 1)
    phases = np.asarray(_finite("phases", phases), dtype=float)
    if phases.ndim != 1 or len(phases) < 3 or np.any(np.diff(phases) <= 0):
        raise ValueError("phases must be at least three strictly rising sampling instants")

    # The jitter average reaches a little past JITTER_SPAN·rj either side of every phase.
    reach = (JITTER_SPAN + 1) * rj_s
    offsets = window if wander_v is not None else np.concatenate([window, tail])
    _check_record(time, phases[0] - reach + offsets.min() * ui, phases[-1] + reach + offsets.max() * ui,
                  "the cursor window" if wander_v is not None else "the cursor window and the run")

    result = Analysis(
        phases=phases, eye_v=_inner_eye(time, pulse, phases, ui, window), error_rate=None,
        opening_ui=0.0, left_s=None, right_s=None, centre_s=None,
        time=time, pulse=pulse, ui=ui, noise_v=noise_v, offset_v=offset_v, sensitivity_v=sensitivity_v,
        wander_v=wander_v, rj_s=rj_s, target_ber=target_ber,
        window_ui=int(window_ui), pre_cursors=int(pre_cursors), run_bits=int(run_bits))
    log_rate = result._log_rate(phases)
    result.error_rate = np.exp(log_rate)

    # widest run of phases at or below the target, then its edges
    passing = log_rate <= np.log(target_ber)
    span = _widest_run(passing)
    if span is not None:
        first, last = span
        if first == 0 or last == len(phases) - 1:
            raise ValueError("the eye is still open at the end of the phase sweep, so an edge can't be found")
        result.left_s = result._edge(phases[first - 1], phases[first])
        result.right_s = result._edge(phases[last + 1], phases[last])
        result.centre_s = (result.left_s + result.right_s) / 2
        result.opening_ui = (result.right_s - result.left_s) / ui
    return result


# helpers

def _inner_eye(time, pulse, phases, ui, offsets):
    values = _sample(time, pulse, np.asarray(phases)[..., None] + offsets * ui, "the cursor window")
    main = values[..., offsets == 0][..., 0]
    return main - np.sum(np.abs(values[..., offsets != 0]), axis=-1)


def _tail_shift(time, pulse, phases, ui, offsets):
    if len(offsets) == 0:
        return np.zeros(np.shape(phases))
    values = _sample(time, pulse, np.asarray(phases)[..., None] + offsets * ui, "the run")
    return np.sum(np.abs(values), axis=-1) / 2


def _log_q(distance, sigma):
    """log Q(d/sigma), with a noiseless slicer taken as a hard decision."""
    if sigma > 0:
        return special.log_ndtr(-distance / sigma)
    return np.where(distance > 0, -np.inf, np.where(distance < 0, 0.0, np.log(0.5)))


def _log_gaussian_mass(lower, upper):
    """log(Phi(upper) - Phi(lower)) for lower < upper, in standard deviations."""

    # Phi(b) - Phi(a) = Phi(-a) - Phi(-b). We take the form whose terms are small to avoid cancellation.
    mirror = lower > 0
    low, high = np.where(mirror, -upper, lower), np.where(mirror, -lower, upper)
    log_high, log_low = special.log_ndtr(high), special.log_ndtr(low)
    return log_high + np.log1p(-np.exp(log_low - log_high))


def _widest_run(mask):
    """(first, last) indices of the longest run of True, or None."""
    best, start = None, None
    for index, value in enumerate(list(mask) + [False]):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if best is None or index - start > best[1] - best[0] + 1:
                best = (start, index - 1)
            start = None
    return best


def _open_span(phases, values):
    """Edges of the widest run where values > 0, by linear interpolation, with its first and last index."""
    span = _widest_run(values > 0)
    if span is None:
        return None
    first, last = span
    if first == 0 or last == len(phases) - 1:
        raise ValueError("the eye is still open at the end of the phase sweep, so an edge can't be found")
    cross = lambda a, b: phases[a] + (phases[b] - phases[a]) * values[a] / (values[a] - values[b])
    return float(cross(first - 1, first)), float(cross(last, last + 1)), first, last


def _window_offsets(window_ui, pre_cursors):
    if int(window_ui) != window_ui or int(pre_cursors) != pre_cursors:
        raise ValueError("window_ui and pre_cursors are whole numbers of UI")
    if not 0 <= pre_cursors < window_ui:
        raise ValueError(f"a window of {window_ui} UI can't hold {pre_cursors} pre-cursors and the main cursor")
    return np.arange(-int(pre_cursors), int(window_ui) - int(pre_cursors))


def _tail_offsets(window_ui, pre_cursors, run_bits):
    window = _window_offsets(window_ui, pre_cursors)
    if int(run_bits) != run_bits or run_bits < 1:
        raise ValueError(f"run_bits is a whole number of bits, not {run_bits}")
    return np.arange(window.max() + 1, int(run_bits))


def _sample(time, pulse, instants, what):
    instants = np.asarray(instants, dtype=float)
    _check_record(time, instants.min(), instants.max(), what)
    return np.interp(instants, time, pulse, left=0.0)


def _check_record(time, first, last, what):
    if last > time[-1]:
        raise ValueError(f"{what} reaches {last * 1e9:.3f} ns, past the end of the pulse at {time[-1] * 1e9:.3f} ns")
    if first < time[0] and time[0] > 0:
        raise ValueError(f"{what} starts at {first * 1e9:.3f} ns, before the pulse record, "
                         f"which begins {time[0] * 1e9:.3f} ns after the bit")


def _checked_pulse(time, pulse):
    time, pulse = checked_waveform(time, pulse)
    if pulse.max() <= 0 or pulse.max() < -pulse.min():
        raise ValueError("the pulse's main cursor must be positive (a one is positive at the slicer input)")
    return time, pulse


def _shape_like(phases, values):
    return float(np.asarray(values).reshape(-1)[0]) if np.ndim(phases) == 0 else np.asarray(values)


def _finite(name, value):
    value = np.asarray(value, dtype=float)
    if value.size == 0 and value.ndim > 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(value)):
        raise ValueError(f"{name} must be finite, got {value}")
    return float(value) if value.ndim == 0 else value


def _checked_rate(ber):
    ber = _finite("target_ber", ber)
    if np.ndim(ber) != 0 or not 0 < ber < 0.5:
        raise ValueError(f"a target error rate lies between 0 and 0.5, not {ber}")
    return float(ber)


def _not_negative(name, value):
    value = _finite(name, value)
    if np.ndim(value) != 0 or value < 0:
        raise ValueError(f"{name} must be a number at least 0, got {value}")
    return float(value)


def _positive(name, value):
    value = _finite(name, value)
    if np.ndim(value) != 0 or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value}")
    return float(value)
