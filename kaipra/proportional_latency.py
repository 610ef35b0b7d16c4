"""Proportional latency: from the edge sample that votes, through kp_bbpd, to half of the ring's period change.

Three transients at the corner's code nearest 1 GHz: no data, one late vote a period, one early vote a period.
The ring's phase is read at the crossings of the rails of stages 0 and 2, so it does not depend on vring.
"""

import os
import sys

import numpy as np

from .bits import rising_edges
from .decks import ROOT, environment, read_table
from .input_range import zero_crossings
from .clocking import compose, run

DECK = ROOT / "benches" / "proportional_latency.sp"
# Codes nearest 1 GHz and vring there, from the clocking bench's hand runs in the datasheet (Oscillator and clock
# paths); the run stops when the ring is not within 2% of 1 GHz
CODES = {"tt": (12, 168, 1.17), "slow": (19, 209, 1.34), "slow_cold": (18, 135, 1.23), "fast": (5, 143, 1.03)}
SETTLE = 4e-9
# The step is fitted from this long after the sample to the end of the run
STEADY_AFTER = 5e-9
# The requirement: edge sample to the oscillator's change
LIMIT_NS = 2.0
RING = ("v(xdco.ring_p0)", "v(xdco.ring_n0)", "v(xdco.ring_p2)", "v(xdco.ring_n2)")


def crossings(time, first, second, after=0.0):
    """Times at which first crosses second either way, after `after`, by linear interpolation."""
    found = zero_crossings(time, np.asarray(first, dtype=float) - np.asarray(second, dtype=float))
    return found[found > after]


def ring_phase(waves, after=SETTLE):
    """Crossings of stage 0's and stage 2's rails, merged in time: four a period."""
    time = waves["time"]
    return np.sort(np.concatenate([crossings(time, waves[RING[0]], waves[RING[1]], after),
                                   crossings(time, waves[RING[2]], waves[RING[3]], after)]))


def latency(reference, voted, sample, steady_after=STEADY_AFTER):
    """Time from `sample` to half of the steady period change, and the step as a fraction of the frequency.

    The phase gained against the run with no vote is fitted by a line over the steady part; the period change at
    each crossing is the slope over the two crossings either side, as a share of that line's slope.
    """
    reference, voted = np.asarray(reference, dtype=float), np.asarray(voted, dtype=float)
    count = min(len(reference), len(voted))
    if count < 16:
        raise ValueError(f"{count} ring crossings are too few to time the step")
    reference, voted = reference[:count], voted[:count]
    if np.any(np.abs(voted - reference) > 0.25 * np.median(np.diff(reference))):
        raise ValueError("the voted ring slips a quarter period against the reference, so its crossings do not pair")
    shift = reference - voted
    steady = reference > sample + steady_after
    if steady.sum() < 8:
        raise ValueError(f"only {steady.sum()} crossings after the step has settled")
    slope = np.polyfit(reference[steady], shift[steady], 1)[0]
    if slope == 0:
        raise ValueError("the vote does not move the ring")
    rate = (shift[4:] - shift[:-4]) / (reference[4:] - reference[:-4]) / slope
    centres = reference[2:-2]
    for index in range(1, len(rate)):
        if centres[index] > sample and rate[index] >= 0.5:
            before = max(index - 1, 0)
            share = (0.5 - rate[before]) / (rate[index] - rate[before]) if rate[index] != rate[before] else 0.0
            return centres[before] + share * (centres[index] - centres[before]) - sample, slope
    raise ValueError("the period change never reaches half of its steady step")


def worst(late, early):
    return max(late, early)


def main():
    header, netlist, folder, vdd = environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if corner not in CODES:
        sys.exit(f"proportional_latency: no code nearest 1 GHz for corner '{corner}'")
    coarse, fine, vring = CODES[corner]
    deck = DECK.read_text()

    def transient(name, data_start, data_period=1e-9):
        parameters = {"coarse": coarse, "fine": fine, "vring_start": vring, "data_start": data_start,
                      "data_period": data_period}
        run(folder / name, "latency", compose(deck, header, netlist, parameters))
        return read_table(folder / name, "latency")

    try:
        waves = transient("reference", 1.0)
        edges = np.array(rising_edges(waves["time"], waves["v(clk_edge_even)"], vdd / 2))
        edges = edges[edges > SETTLE]
        if len(edges) < 5:
            raise ValueError(f"the edge clock gave {len(edges)} edges after {SETTLE * 1e9:g} ns")
        period = (edges[4] - edges[0]) / 4
        if abs(period - 1e-9) > 0.02e-9:
            raise ValueError(f"the ring runs at {1e-9 / period:.4f} GHz, not within 2% of 1 GHz; the codes are "
                             "stale, take them from the clocking bench")
        reference = ring_phase(waves)
        aim = edges[0] + 2 * period

        found = {}
        for index, vote in enumerate(("late", "early")):
            # the transition an eighth of a period before the edge sample (late) or after it (early)
            voted = transient(vote, aim - period / 8 + index * period / 4, period)
            time = voted["time"]
            samples = [edge for edge in rising_edges(time, voted["v(clk_edge_even)"], vdd / 2)
                       if edge > aim - period / 4]
            if not samples or abs(samples[0] - aim) > period / 8:
                raise ValueError(f"the {vote} run's edge sample is not where the reference put it")
            votes = [edge for edge in rising_edges(time, voted[f"v({vote}_even)"], vdd / 2)
                     if edge > samples[0]]
            if not votes:
                raise ValueError(f"the {vote} run gave no {vote} vote")
            delay, step = latency(reference, ring_phase(voted), samples[0])
            found[vote] = (delay, step, votes[0] - samples[0])
    except (RuntimeError, ValueError) as problem:
        sys.exit(f"proportional_latency: {problem}")

    print(f"ring at coarse {coarse} fine {fine}: {1e-9 / period:.5f} GHz")
    for vote, (delay, step, detector) in found.items():
        print(f"latency_{vote}_ns = {delay * 1e9:.3f}")
        print(f"step_{vote}_ppm = {step * 1e6:.0f}")
        print(f"detector_{vote}_ns = {detector * 1e9:.3f}")
    print(f"latency_ns = {worst(found['late'][0], found['early'][0]) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
