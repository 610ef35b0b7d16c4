"""Received bits of the lane: sampling the demultiplexer outputs, time order, alignment and errors."""

from dataclasses import dataclass

import numpy as np

LANES = 4


def rising_edges(times, volts, level):
    """Times at which volts crosses level going up, linearly interpolated."""
    times, volts = checked_waveform(times, volts)
    above = volts >= level
    found = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(times[k] + (level - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k])) for k in found]


def logic_levels(times, volts, instants, vdd, margin=0.3):
    """0 or 1 at each instant, or None where the level lies within margin·vdd of mid-rail."""
    times, volts = checked_waveform(times, volts)
    if vdd <= 0:
        raise ValueError(f"vdd must be positive, not {vdd}")
    levels = []
    for instant in instants:
        if not times[0] <= instant <= times[-1]:
            raise ValueError(f"instant {instant:g} s is outside the waveform ({times[0]:g} s to {times[-1]:g} s)")
        value = float(np.interp(instant, times, volts))
        levels.append(1 if value >= (0.5 + margin / 2) * vdd else 0 if value <= (0.5 - margin / 2) * vdd else None)
    return levels


def interleave(even_words, odd_words):
    """Time-ordered bits from the two banks' words, even bit first: e0 o0 e1 o1 e2 o2 e3 o3 for each word."""
    if len(even_words) != len(odd_words):
        raise ValueError(f"{len(even_words)} even words but {len(odd_words)} odd words")
    bits = []
    for even, odd in zip(even_words, odd_words):
        if len(even) != LANES or len(odd) != LANES:
            raise ValueError(f"each word has {LANES} bits")
        for lane in range(LANES):
            bits += [even[lane], odd[lane]]
    return bits


@dataclass
class Comparison:
    offset: int
    bits: int
    errors: int
    unknown: int


def compare(received, sent, first, minimum_bits):
    """Align received bits on sent[first:] and count errors.

    received[i] is taken as sent[i + offset]. Every offset that lets at least minimum_bits of sent[first:]
    be compared is tried, and the one with fewest errors wins; an unknown level (None) counts as an error.
    Offsets that tie with the winner are rejected as ambiguous, except those a whole PRBS7 period away.
    """
    if not sent or not received:
        raise ValueError("nothing was sent or nothing was received")
    if any(bit not in (0, 1) for bit in sent) or any(bit not in (0, 1, None) for bit in received):
        raise ValueError("bits are 0 or 1 (received bits may also be None)")
    if not 0 <= first < len(sent):
        raise ValueError(f"the compared part starts at {first}, outside the {len(sent)} bits sent")
    found = []
    for offset in range(first - len(received) + 1, len(sent)):
        start, stop = max(0, first - offset), min(len(received), len(sent) - offset)
        if stop - start < minimum_bits:
            continue
        pairs = [(received[i], sent[i + offset]) for i in range(start, stop)]
        errors = sum(got != wanted for got, wanted in pairs)
        found.append(Comparison(offset, len(pairs), errors, sum(got is None for got, _ in pairs)))
    if not found:
        raise ValueError(f"fewer than {minimum_bits} bits can be compared at any alignment")
    best = min(found, key=lambda one: (one.errors, -one.bits))
    rivals = [one for one in found if one.errors == best.errors and (one.offset - best.offset) % 127]
    if rivals:
        raise ValueError(f"alignment is ambiguous: offsets {best.offset} and {rivals[0].offset} both give {best.errors} errors")
    return best


def checked_waveform(times, volts):
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.shape != volts.shape or len(times) < 2:
        raise ValueError("a waveform needs equal 1-D arrays of at least two times and voltages")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))):
        raise ValueError("a waveform holds NaN or infinite values")
    if np.any(np.diff(times) <= 0):
        raise ValueError("waveform times must rise strictly")
    return times, volts

