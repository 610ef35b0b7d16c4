import numpy as np
import pytest

from kaipra import proportional_latency as latency

QUARTER = 0.25e-9


def ring(step_at=None, step=0.0, count=64, start=4.1e-9):
    """Crossings four a period of a 1 GHz ring whose frequency rises by `step` (a fraction) from step_at on."""
    times = [start]
    for _ in range(count - 1):
        spacing = QUARTER / (1 + step) if step_at is not None and times[-1] >= step_at else QUARTER
        times.append(times[-1] + spacing)
    return np.array(times)


def test_crossings_of_two_rails_both_ways():
    time = np.linspace(0, 3.9e-9, 3901)
    first = np.sin(2 * np.pi * 1e9 * time)
    found = latency.crossings(time, first, -first, after=0.1e-9)
    assert found == pytest.approx([0.5e-9, 1e-9, 1.5e-9, 2e-9, 2.5e-9, 3e-9, 3.5e-9], abs=1e-13)


def test_a_step_at_once_is_timed_at_the_step():
    reference = ring()
    voted = ring(step_at=9e-9, step=2e-3)
    delay, step = latency.latency(reference, voted, sample=7.5e-9)
    assert delay == pytest.approx(1.5e-9, abs=0.13e-9)
    assert step == pytest.approx(2e-3, rel=0.02)


def test_a_slower_ring_gives_a_negative_step_and_the_same_time():
    delay, step = latency.latency(ring(), ring(step_at=9e-9, step=-2e-3), sample=7.5e-9)
    assert delay == pytest.approx(1.5e-9, abs=0.13e-9)
    assert step == pytest.approx(-2e-3, rel=0.02)


def test_a_later_step_reads_later_not_halved_or_doubled():
    early, _ = latency.latency(ring(), ring(step_at=9e-9, step=2e-3), sample=7.5e-9)
    late, _ = latency.latency(ring(), ring(step_at=11e-9, step=2e-3), sample=7.5e-9)
    assert late - early == pytest.approx(2e-9, abs=0.15e-9)


def test_a_vote_that_does_not_move_the_ring_fails():
    with pytest.raises(ValueError):
        latency.latency(ring(), ring(), sample=7.5e-9)


def test_too_few_crossings_fail():
    with pytest.raises(ValueError, match="too few"):
        latency.latency(ring(count=10), ring(count=10, step_at=5e-9, step=2e-3), sample=4.5e-9)


def test_crossings_that_do_not_pair_fail():
    with pytest.raises(ValueError, match="pair"):
        latency.latency(ring(), ring(start=4.1e-9 + 0.125e-9), sample=7.5e-9)


def test_worst_takes_the_larger_in_either_order():
    assert latency.worst(1.2, 1.8) == 1.8
    assert latency.worst(1.8, 1.2) == 1.8


def test_every_corner_has_codes():
    assert set(latency.CODES) == {"tt", "slow", "slow_cold", "fast"}
    for coarse, fine, vring in latency.CODES.values():
        assert 0 <= coarse <= 31 and 0 <= fine <= 511 and 0.8 < vring < 1.7


def test_the_deck_writes_what_the_bench_reads():
    deck = latency.DECK.read_text()
    for name in (*latency.RING, "v(clk_edge_even)", "v(late_even)", "v(early_even)"):
        assert name in deck
    assert "wrdata latency.txt" in deck
