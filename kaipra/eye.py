"""Eye height at the slicer input from a simulated waveform and the bits sent."""

from dataclasses import dataclass

import numpy as np

from .bits import checked_waveform


@dataclass
class Eye:
    height: float
    phase: float
    heights: np.ndarray
    phases: np.ndarray


def eye_height(times, volts, centres, bits, phases):
    """Inner eye height at each trial phase, and the best one.

    centres[n] is the nominal centre of bit n at the slicer input and volts is oriented so that a one is
    high. At phase p the height is the lowest one minus the highest zero, sampled at centres + p.
    """
    times, volts = checked_waveform(times, volts)
    centres, bits, phases = np.asarray(centres, dtype=float), np.asarray(bits), np.asarray(phases, dtype=float)
    if centres.shape != bits.shape or centres.ndim != 1:
        raise ValueError("each bit needs one centre time")
    if not set(np.unique(bits)) <= {0, 1} or bits.min() == bits.max():
        raise ValueError("bits are 0 or 1, and both must occur")
    if len(phases) == 0:
        raise ValueError("no phase to try")
    instants = centres[None, :] + phases[:, None]
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise ValueError("a sampling instant falls outside the waveform")
    samples = np.interp(instants, times, volts)
    heights = samples[:, bits == 1].min(axis=1) - samples[:, bits == 0].max(axis=1)
    best = int(np.argmax(heights))
    return Eye(float(heights[best]), float(phases[best]), heights, phases)
