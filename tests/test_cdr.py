import csv
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import optimize, special

from model import cdr, pda

CASES = Path(__file__).resolve().parent / "cases"
UI = 500e-12
STEP = 0.25e-12
SAMPLES = 2000
INDEX = np.arange(-4 * SAMPLES, 40 * SAMPLES)
TIME = INDEX * STEP
DENSITY = 64 / 127
ONE_SEED = {"only": 11}

# A ring drawing a kiloampere has no thermal jitter to speak of, which the known answers below need.
QUIET_RING = dict(f_centre_hz=1e9, fine_step_ppm=200.0, proportional_ppm=2000.0, latency_s=0.0,
                  current_a=1e3, swing_v=1.0)


def rectangle(height=0.2):
    """One bit of constant height over the samples from t = 0 to one UI less a step, so every transition
    crosses half a step before the bit boundary."""
    return np.where((INDEX >= 0) & (INDEX < SAMPLES), height, 0.0)


def trapezoid(rise, height=0.2):
    """A bit with linear edges of width rise: every transition crosses at rise/2 with slope height/rise."""
    ramp = lambda t: np.clip(t / rise, 0, 1)
    return height * (ramp(TIME) - ramp(TIME - UI))


def ideal_eye(bits=None, spacing_error_s=0.0):
    analysis = pda.analyse(TIME, rectangle(), UI, noise_v=0.0, offset_v=0.0, sensitivity_v=0.0, rj_s=0.0)
    return cdr.edge_samples(analysis, bits, spacing_error_s)


def loop_of(edges, integral=None, swapped=False, **changes):
    figures = cdr.read_figures({**QUIET_RING, **changes})
    return cdr.Loop(figures, edges, integral, swapped)


def slew_ppm(proportional_ppm=2000.0):
    """Largest average frequency step of the proportional path: p per vote, two banks, a vote at each transition."""
    return proportional_ppm / 2 * 2 * DENSITY


# inputs

def test_reader_takes_the_clocking_figures():
    figures = cdr.read_figures(CASES / "cdr_clocking_figures.json")
    assert figures.f_centre_hz == 1.0003e9
    assert figures.proportional_ppm == 2000.0
    assert figures.temperature_c == 27.0
    assert figures.fine_table_hz is None
    assert cdr.latency_periods(figures.latency_s) == 2
    assert cdr.proportional_per_vote(figures) == pytest.approx(1e-3)
    assert cdr.clamp_codes_for(figures.fine_step_ppm) == 10


@pytest.mark.parametrize("change, message", [
    ({"f_centre_hz": None}, "not a number"),
    ({"fine_step_ppm": float("nan")}, "not a finite number"),
    ({"fine_step_ppm": -200.0}, "must be positive"),
    ({"proportional_ppm": "2000"}, "not a number"),
    ({"current_a": True}, "not a number"),
    ({"latency_s": -1e-9}, "must not be negative"),
    ({"swing_v": 0.0}, "must be positive"),
    ({"temperature_c": -300.0}, "below absolute zero"),
    ({"fine_table_hz": [1e9, -1e9]}, "must be positive"),
    ({"fine_table_hz": 1e9}, "list of at least two"),
])
def test_reader_rejects_a_garbled_figure(change, message):
    with pytest.raises(cdr.FiguresError, match=message):
        cdr.read_figures({**QUIET_RING, **change})


@pytest.mark.parametrize("missing", ["f_centre_hz", "fine_step_ppm", "proportional_ppm", "latency_s", "current_a",
                                     "swing_v"])
def test_reader_rejects_a_missing_figure(missing):
    figures = dict(QUIET_RING)
    figures.pop(missing)
    with pytest.raises(cdr.FiguresError, match=f"{missing} is missing"):
        cdr.read_figures(figures)


def test_reader_rejects_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(cdr.FiguresError, match="missing"):
        cdr.read_figures(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"f_centre_hz": 1e9,')
    with pytest.raises(cdr.FiguresError, match="not JSON"):
        cdr.read_figures(garbled)
    listed = tmp_path / "listed.json"
    listed.write_text("[1e9, 200]")
    with pytest.raises(cdr.FiguresError, match="named figures"):
        cdr.read_figures(listed)
    not_finite = tmp_path / "not_finite.json"
    not_finite.write_text(json.dumps(QUIET_RING).replace("1000.0", "NaN"))
    with pytest.raises(cdr.FiguresError, match="current_a is nan"):
        cdr.read_figures(not_finite)


@pytest.mark.parametrize("latency_s, periods", [(0.0, 0), (1e-9, 1), (1.2e-9, 2), (2e-9, 2), (2.001e-9, 3)])
def test_latency_rounds_up_to_whole_periods(latency_s, periods):
    assert cdr.latency_periods(latency_s) == periods


def test_fine_frequency_linear_and_from_a_table():
    figures = cdr.read_figures({**QUIET_RING, "f_centre_hz": 1.0005e9})
    assert cdr.fine_frequency_ratio(figures, 256, 256) == pytest.approx(1.0005)
    assert cdr.fine_frequency_ratio(figures, 251, 256) == pytest.approx(1.0005 * (1 - 5 * 200e-6))

    # A table lends only its ratios: the searched code stays at f_centre.
    table = list(0.9e9 * (1 + 150e-6 * np.arange(512)))
    tabled = cdr.read_figures({**QUIET_RING, "f_centre_hz": 1.0005e9, "fine_table_hz": table})
    assert cdr.fine_frequency_ratio(tabled, 256, 256) == pytest.approx(1.0005)
    assert cdr.fine_frequency_ratio(tabled, 258, 256) == pytest.approx(1.0005 * table[258] / table[256])


# phase noise

def test_period_jitter_from_current_and_swing():
    """sigma_T^2 = F kT / (I V f0): at 0.6 mA, 1.0 V, 27 C and 1 GHz with F = 8/(3 · 0.75) · 5, 0.3504 ps."""
    assert cdr.EXCESS_NOISE_FACTOR == pytest.approx(17.78, abs=0.01)
    figures = cdr.read_figures({**QUIET_RING, "current_a": 0.6e-3, "temperature_c": 27.0})
    expected = math.sqrt(160 / 9 * 1.380649e-23 * 300.15 / (0.6e-3 * 1.0 * 1e9))
    assert expected == pytest.approx(0.3504e-12, rel=1e-3)
    assert cdr.period_jitter_s(figures) == pytest.approx(expected, rel=1e-9)
    four_times = cdr.read_figures({**QUIET_RING, "current_a": 2.4e-3})
    assert cdr.period_jitter_s(four_times) == pytest.approx(expected / 2, rel=1e-9)


def test_open_ring_walks_and_drifts():
    """With the loop all but open, the phase after N periods has mean -2 N (f/1 GHz - 1) UI and spread
    sigma_T sqrt(N) / UI, here 1 ps a period over 400 seeds."""
    noisy = dict(current_a=cdr.EXCESS_NOISE_FACTOR * 1.380649e-23 * 300.15 / (1e-24 * 1e9), f_centre_hz=1.00005e9,
                 proportional_ppm=1e-6)
    loop = loop_of(ideal_eye(), **noisy)
    assert cdr.period_jitter_s(loop.figures) == pytest.approx(1e-12 / math.sqrt(1.00005), rel=1e-6)
    seeds = {f"walk{n}": n for n in range(400)}
    periods = 1000
    result = cdr.run(loop, cdr.DataPhase.cases(), seeds, ui=2 * periods + 2, record=True)
    final = result.phase[periods]
    assert final.mean() == pytest.approx(-2 * periods * 50e-6, abs=0.004)
    assert final.std() == pytest.approx(1e-12 / math.sqrt(1.00005) * math.sqrt(periods) / UI, rel=0.1)


# vote probabilities

def test_votes_follow_the_noise_at_a_linear_edge():
    """A trapezoid's edge has slope h/rise, so late = D Phi(h x UI / (rise sigma)) with D = 64/127."""
    rise, height, sigma = 100e-12, 0.2, 4e-3
    analysis = pda.analyse(TIME, trapezoid(rise, height), UI, noise_v=sigma, offset_v=0.0, sensitivity_v=0.0,
                           rj_s=0.0)
    edges = cdr.edge_samples(analysis)
    phases = np.array([-0.02, -0.005, 0.0, 0.003, 0.02])
    late, early = cdr.vote_probabilities(edges, phases)
    expected = DENSITY * special.ndtr(height * phases * UI / (rise * sigma))
    assert late == pytest.approx(expected, abs=0.002)
    assert late + early == pytest.approx(DENSITY, abs=1e-12)
    assert late[-1] > 0.45 and early[0] > 0.45
    assert cdr.lock_point(edges) == pytest.approx(0.0, abs=0.001)


def test_votes_follow_the_random_jitter_at_a_sharp_edge():
    """Without noise late = D Phi(x UI / rj), the rectangle crossing where pda centres its eye. The table
    holds the crossing to one step, so the answer lies within half a step either way."""
    rj = 5e-12
    analysis = pda.analyse(TIME, rectangle(), UI, noise_v=0.0, offset_v=0.0, sensitivity_v=0.0, rj_s=rj)
    edges = cdr.edge_samples(analysis)
    assert analysis.centre_s + UI / 2 == pytest.approx(UI - STEP / 2, abs=1e-15)
    phases = np.array([-0.01, -0.004, 0.002, 0.006, 0.015])
    half_step = 0.5 / cdr.TABLE_STEPS_PER_UI
    late, early = cdr.vote_probabilities(edges, phases)
    assert np.all(late >= DENSITY * special.ndtr((phases - half_step) * UI / rj) - 1e-4)
    assert np.all(late <= DENSITY * special.ndtr((phases + half_step) * UI / rj) + 1e-4)
    assert late + early == pytest.approx(DENSITY, abs=1e-12)
    assert cdr.lock_point(edges) == pytest.approx(0.0, abs=half_step)


def test_edge_clock_spacing_moves_the_lock_point():
    """An edge clock 20 ps late meets the crossing with the data clock 20 ps early: -0.04 UI."""
    assert cdr.lock_point(ideal_eye(spacing_error_s=20e-12)) == pytest.approx(-0.04, abs=0.001)
    assert cdr.lock_point(ideal_eye(spacing_error_s=-20e-12)) == pytest.approx(0.04, abs=0.001)


def test_clock_pattern_votes_at_every_edge():
    late, early = cdr.vote_probabilities(ideal_eye([1, 0]), [-0.1, 0.1])
    assert list(late) == [0.0, 1.0]
    assert list(early) == [1.0, 0.0]


# proportional path

def test_offset_under_the_slew_holds_and_above_slips():
    """The proportional path moves the frequency by p for each late vote of each bank, so with a vote at every
    transition it holds at most p · 2 · D = 2000/2 · 2 · 64/127 = 1008 ppm on average. 5% under holds with
    an ideal eye; 10% over leaves 100 ppm, which takes the phase 1 UI in about 10,000 UI."""
    loop = loop_of(ideal_eye())
    limit = slew_ppm()
    assert limit == pytest.approx(1007.9, abs=0.1)
    result = cdr.run(loop, cdr.DataPhase.cases([0.95 * limit, -0.95 * limit, 1.1 * limit, -1.1 * limit]),
                     ONE_SEED, ui=30_000)
    assert list(result.slipped[:, 0]) == [False, False, True, True]
    assert np.nanmax(result.slip_ui) < 15_000


def test_frequency_ramp_slips_once_it_passes_the_slew():
    """Data whose rate rises by R a UI leaves the slew behind at t* = slew / R. The phase then falls back by
    R (t - t*)^2 / 2 and passes half a UI at t* + sqrt(1/R), after which the loop sees the next edge and
    pushes on to the slip, so it comes between t* + sqrt(1/R) and t* + sqrt(2/R)."""
    loop = loop_of(ideal_eye())
    ramp = slew_ppm() / 20_000
    rate = ramp * 1e-6
    result = cdr.run(loop, cdr.DataPhase.cases(ramp_ppm_per_ui=ramp), ONE_SEED, ui=40_000)
    assert 20_000 + math.sqrt(1 / rate) <= result.slip_ui[0, 0] <= 20_000 + math.sqrt(2 / rate)


def test_swapped_early_and_late_never_lock():
    analysis = pda.analyse(TIME, trapezoid(100e-12), UI, noise_v=2e-3, offset_v=0.0, sensitivity_v=0.0)
    edges = cdr.edge_samples(analysis)
    settings = cdr.IntegralSettings(clamp_codes=10, gain_select=6)
    normal = cdr.run(loop_of(edges, settings, latency_s=2e-9), cdr.DataPhase.cases(), cdr.SEEDS, ui=12_000,
                     initial_phase_ui=0.2)
    swapped = cdr.run(loop_of(edges, settings, swapped=True, latency_s=2e-9), cdr.DataPhase.cases(), cdr.SEEDS,
                      ui=12_000, initial_phase_ui=0.2, record=True)
    assert normal.locked.all()
    assert not swapped.locked.any()

    # The swapped loop settles with its edge sample in the data's centre, half a UI off.
    offset = np.abs(swapped.phase[-1000:] - np.rint(swapped.phase[-1000:]))
    assert np.median(offset) > 0.4


# integral path

def hand_sequence():
    with open(CASES / "cdr_integral_by_hand.csv") as handle:
        return [{name: int(value) for name, value in row.items()}
                for row in csv.DictReader(line for line in handle if not line.startswith("#"))]


def test_integral_path_matches_the_hand_sequence():
    """Floor of a negative accumulator, freeze on either bank's quiet window, lost lock, one cycle of pipeline."""
    path = cdr.IntegralPath(cdr.IntegralSettings(searched_code=200, clamp_codes=3, gain_select=5, pipeline_cycles=1,
                                                 quiet_window=3))
    for row in hand_sequence():
        applied = path.step(row["early"], row["late"], row["toggled_even"], row["toggled_odd"], row["lost_lock"])
        assert (int(path.accumulator[0]), int(path.code[0]), int(applied[0])) == \
               (row["accumulator"], row["code"], row["applied"]), f"cycle {row['cycle']}"


def test_integral_gain_select_and_sign():
    for gain in range(8):
        late_first = cdr.IntegralPath(cdr.IntegralSettings(gain_select=gain))
        late_first.step(2, 5, 1, 1)
        assert late_first.accumulator[0] == 3 << gain
        late_first.step(5, 2, 1, 1)
        assert late_first.accumulator[0] == 0
        early_first = cdr.IntegralPath(cdr.IntegralSettings(gain_select=gain))
        early_first.step(5, 2, 1, 1)
        assert early_first.accumulator[0] == -(3 << gain)


@pytest.mark.parametrize("early, late, rail", [(0, 8, 1), (8, 0, -1)])
def test_integral_clamps_about_the_searched_code(early, late, rail):
    """At gain 7 a full cycle moves 8 · 128 = 1024 LSBs, a quarter code, so 8 cycles reach a clamp of 2 codes."""
    path = cdr.IntegralPath(cdr.IntegralSettings(searched_code=300, clamp_codes=2, gain_select=7, pipeline_cycles=0))
    for cycle in range(1, 13):
        path.step(early, late, 1, 1)
        assert path.accumulator[0] == rail * min(cycle * 1024, 2 * 4096)
    assert path.code[0] == 300 + (2 if rail > 0 else -2)

    # back from the rail at once, without windup
    path.step(late, early, 1, 1)
    assert path.accumulator[0] == rail * (2 * 4096 - 1024)


def test_integral_fine_code_stays_inside_its_nine_bits():
    low = cdr.IntegralPath(cdr.IntegralSettings(searched_code=1, clamp_codes=4, gain_select=7, pipeline_cycles=0))
    high = cdr.IntegralPath(cdr.IntegralSettings(searched_code=510, clamp_codes=4, gain_select=7, pipeline_cycles=0))
    for _ in range(20):
        low.step(8, 0, 1, 1)
        high.step(0, 8, 1, 1)
    assert (low.code[0], high.code[0]) == (0, 511)
    assert low.accumulator[0] == -4 * 4096 and high.accumulator[0] == 4 * 4096

    # The widest clamp keeps the accumulator inside its 22 bits.
    widest = cdr.IntegralPath(cdr.IntegralSettings(searched_code=0, clamp_codes=511, gain_select=7, pipeline_cycles=0))
    for _ in range(2100):
        widest.step(0, 8, 1, 1)
    assert widest.accumulator[0] == 511 * 4096 < 2 ** (cdr.ACCUMULATOR_BITS - 1)


def test_integral_lost_lock_wins_over_freeze_and_pipeline_delays():
    path = cdr.IntegralPath(cdr.IntegralSettings(searched_code=100, gain_select=7, pipeline_cycles=2, quiet_window=1))
    applied = [path.step(0, 8, 1, 1)[0] for _ in range(8)]
    assert path.code[0] == 102
    assert applied == [100, 100, 100, 100, 100, 101, 101, 101]

    path.step(0, 8, 0, 1)
    assert path.frozen[0] and path.accumulator[0] == 8 * 1024
    path.step(0, 8, 0, 1, lost_lock=1)
    assert path.accumulator[0] == 0 and path.code[0] == 100


@pytest.mark.parametrize("change", [dict(gain_select=8), dict(clamp_codes=0), dict(searched_code=512),
                                    dict(pipeline_cycles=-1), dict(quiet_window=0), dict(gain_select=True)])
def test_integral_settings_out_of_range(change):
    with pytest.raises(ValueError):
        cdr.IntegralSettings(**change)


@pytest.mark.parametrize("early, late", [(9, 0), (0, -1)])
def test_integral_counts_out_of_range(early, late):
    with pytest.raises(ValueError, match="vote count"):
        cdr.IntegralPath(cdr.IntegralSettings()).step(early, late, 1, 1)


def test_cycle_votes_both_orders_and_the_carried_odd_edge():
    """Bits in time order e0 o0 e1 o1 e2 o2 e3 o3 = 1 0 0 0 1 0 0 0: transitions after e0 (even edge 0),
    after o1 (odd edge 1) and after e2 (even edge 2)."""
    edges_late_first = cycle = cdr.cycle_votes(0b0101, 0b0001, 0b0000, 0b0010)
    assert cycle[:2] == (1, 2)
    edges_early_first = cdr.cycle_votes(0b0101, 0b0100, 0b0000, 0b0000)
    assert edges_early_first[:2] == (2, 1)
    assert edges_late_first[2:4] == (True, False)

    # e3 = 0 to o3 = 1 votes now; o3 = 1 to the next e0 = 0 with its edge at 0 is late in the next cycle
    first = cdr.cycle_votes(0b0000, 0b1000, 0b1000, 0b0000)
    assert first[:2] == (0, 1)
    second = cdr.cycle_votes(0b0000, 0b0000, 0b0000, 0b0000, first[4])
    assert second[:4] == (0, 1, False, True)
    flipped = cdr.cycle_votes(0b0000, 0b0000, 0b0000, 0b0000, (0, 1, 1, 1))
    assert flipped[:2] == (1, 0)


def test_loop_counts_the_last_odd_edge_in_the_next_cycle():
    """With the clock pattern and the clock held late every edge votes late: the first cycle counts its four
    even edges and three odd ones, and every later cycle eight, the odd edge past the cycle's last bit
    included."""
    loop = loop_of(ideal_eye([1, 0]), cdr.IntegralSettings(gain_select=0), proportional_ppm=1e-6)
    result = cdr.run(loop, cdr.DataPhase.cases(), ONE_SEED, ui=80, initial_phase_ui=0.2, record=True)
    assert list(result.late[:, 0]) == [7] + [8] * 9
    assert not result.early.any()


def test_integral_path_removes_the_oscillator_error():
    """A ring 800 ppm fast at 200 ppm a code ends near the searched code less four."""
    analysis = pda.analyse(TIME, trapezoid(100e-12), UI, noise_v=2e-3, offset_v=0.0, sensitivity_v=0.0)
    settings = cdr.IntegralSettings(searched_code=256, clamp_codes=10, gain_select=6)
    loop = loop_of(cdr.edge_samples(analysis), settings, f_centre_hz=1.0008e9, latency_s=2e-9)
    result = cdr.run(loop, cdr.DataPhase.cases(), ONE_SEED, ui=30_000, record=True)
    assert not result.slipped.any()
    assert result.fine[-1000:].mean() == pytest.approx(252, abs=0.75)


# results

def test_lock_time_from_a_phase_error():
    """An ideal eye with no latency votes at every transition, so the phase closes by 2 p · 2D a period:
    from 0.3 UI to the window's 0.1 UI takes 0.2 / 2.0157e-3 = 99 periods, 198 UI."""
    loop = loop_of(ideal_eye())
    for start in (0.3, -0.3):
        found = cdr.lock_time(loop, ONE_SEED, ui=6000, initial_phase_ui=start)
        assert found.ui == pytest.approx(198, abs=8)
        assert found.periods == found.ui // 2
        assert found.per_seed_ui == {"only": found.ui}


def test_lock_time_is_none_without_lock():
    loop = loop_of(ideal_eye())
    found = cdr.lock_time(loop, ONE_SEED, ui=6000, offset_ppm=3000)
    assert found.ui is None and found.per_seed_ui == {"only": None}


def test_largest_offset_either_way_with_a_fast_ring():
    """A ring 300 ppm fast holds data up to slew + 300 ppm faster but only slew - 300 ppm slower. A run of
    40,000 UI also passes offsets whose excess takes more than its length to reach half a UI, about 12 ppm."""
    loop = loop_of(ideal_eye(), f_centre_hz=1.0003e9)
    held = cdr.largest_offset(loop, ONE_SEED, ui=40_000, limit_ppm=3000, resolution_ppm=5)
    assert held.faster_ppm == pytest.approx(slew_ppm() + 300, rel=0.03)
    assert held.slower_ppm == pytest.approx(slew_ppm() - 300, rel=0.03)
    assert held.either_way_ppm == held.slower_ppm


def test_jitter_tolerance_of_a_slew_limited_loop():
    """Closed form for a first-order bang-bang loop with no latency and an ideal eye.

    The clock moves at most r = 2 p · 2D UI a period (2.016e6 UI/s). Data jitter (A/2) sin(w t) has the
    slope A w / 2, so the clock follows it exactly up to A_s = 2 r / w, the slew's amplitude. Above it the
    clock slews at r from where d' falls below -r, w t1 = pi - acos(rho) with rho = r / (a w), a = A/2,
    until d' rises to -r again at w t2 = pi + acos(rho), and the error grows over that stretch to

        e_max = integral (-r - d') dt = 2a (sqrt(1 - rho^2) - rho acos(rho)),

    the same either way. The opening survives while 2 e_max < m, so the tolerance solves
    2 e_max(A) = m. To first order it is A_s plus the eye's margin m, which is within 2% of the exact root
    here (A_s = 1 UI, m = 0.3 UI). The form holds while the clock still catches the data at each peak, that is
    while rho is not small.
    """
    r = 2 * 1e-3 * 2 * DENSITY / 1e-9
    omega = 2 * r / 1.0
    margin = 0.3

    def error(amplitude):
        a = amplitude / 2
        rho = r / (a * omega)
        return 2 * a * (math.sqrt(1 - rho**2) - rho * math.acos(rho))

    exact = optimize.brentq(lambda amplitude: 2 * error(amplitude) - margin, 1.0001, 3.0)
    assert exact == pytest.approx(1.0 + margin, rel=0.02)

    loop = loop_of(ideal_eye())
    sj_period_ui = 1 / (omega / (2 * np.pi)) / UI
    found = cdr.jitter_tolerance(loop, omega / (2 * np.pi), margin, ONE_SEED, ui=int(4 * sj_period_ui),
                                 settle_ui=int(sj_period_ui), limit_uipp=4.0, resolution_uipp=0.01)
    assert found == pytest.approx(exact, rel=0.05)


def test_dither_of_a_delayed_bang_bang_limit_cycle():
    """With a vote from both banks every period (the clock pattern 1010) each period steps the phase by
    delta = 2 · 2p = 0.004 UI (2 ps). With L periods of latency the phase runs L + 1 steps past the switch
    each way: the cycle is 0.5, 1.5, 2.5, 1.5, 0.5, -0.5, -1.5, -2.5, -1.5, -0.5 delta for L = 2, so
    5 delta (10 ps) peak to peak and 1.5 delta (3 ps) rms."""
    loop = loop_of(ideal_eye([1, 0]), latency_s=2e-9)
    found = cdr.dither(loop, ONE_SEED, ui=6000, settle_ui=200, initial_phase_ui=0.002)
    assert found.peak_to_peak_ps == pytest.approx(10.0, rel=0.01)
    assert found.rms_ps == pytest.approx(3.0, rel=0.01)
    assert found.mean_ps == pytest.approx(0.0, abs=0.05)


def test_opening_loses_the_static_error_and_the_dither():
    """An edge clock 20 ps late holds the data clock 0.04 UI early, and the limit cycle above adds 2.5 delta
    either side, so the opening loses 2 (0.04 + 0.01) = 0.1 UI."""
    loop = loop_of(ideal_eye([1, 0], spacing_error_s=20e-12), latency_s=2e-9)
    opening = cdr.opening_with_cdr(loop, 0.6, ONE_SEED, ui=6000, settle_ui=200, initial_phase_ui=-0.038)
    assert opening == pytest.approx(0.5, abs=0.001)
    found = cdr.dither(loop, ONE_SEED, ui=6000, settle_ui=200, initial_phase_ui=-0.038)
    assert found.mean_ps == pytest.approx(-20.0, abs=0.05)
    assert cdr.opening_with_cdr(loop, 0.05, ONE_SEED, ui=6000, settle_ui=200, initial_phase_ui=-0.038) == 0.0


def test_dither_refuses_a_loop_that_has_not_locked():
    loop = loop_of(ideal_eye(), swapped=True)
    with pytest.raises(ValueError, match="has not locked"):
        cdr.dither(loop, ONE_SEED, ui=6000, settle_ui=200)


def test_named_seeds():
    assert len(cdr.SEEDS) == 8 and len(set(cdr.SEEDS.values())) == 8
    assert all(name.isalpha() for name in cdr.SEEDS)
