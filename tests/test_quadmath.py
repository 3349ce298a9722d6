"""Known-answer tests for hipq.quadmath: the quad bench's spacings, its
worst spacing, and its search for the band and control voltage."""
import math

import numpy as np
import pytest

from hipq.measure import MeasureError
from hipq.quadmath import (QuadError, band_estimate, cycles, nearest_band,
                           next_band, quad_errors, secant, spacings_deg, tune_next)

F = 800e6
T = 1 / F


def clock(offset_deg, n=20, t0=1e-9, period=T):
    """Rising edges of a clock at `period`, delayed by offset_deg of it."""
    return t0 + period * (np.arange(n) + offset_deg / 360.0)


def four(offsets, n=20, period=T):
    return [clock(o, n, period=period) for o in offsets]


# --- spacings and the worst of them -----------------------------------------

def test_ideal_quadrature_gives_zero():
    signed, err, se = quad_errors(*four((0, 90, 180, 270)))
    assert np.allclose(signed, 0, atol=1e-9)
    assert err == pytest.approx(0, abs=1e-9)
    assert se == pytest.approx(0, abs=1e-9)


def test_known_skew_gives_known_signed_errors():
    # ck90 3 deg late, ck270 1 deg early: spacings 93, 87, 89, 91
    signed, err, _ = quad_errors(*four((0, 93, 180, 269)))
    assert signed == pytest.approx([3, -3, -1, 1], abs=1e-9)
    assert err == pytest.approx(3, abs=1e-9)


def test_sign_follows_the_late_phase():
    # ck180 late by 2 deg: the spacing before it widens, the one after it narrows
    signed, err, _ = quad_errors(*four((0, 90, 182, 270)))
    assert signed == pytest.approx([0, 2, -2, 0], abs=1e-9)
    assert err == pytest.approx(2, abs=1e-9)


@pytest.mark.parametrize("offsets, worst", [
    ((0, 91, 180, 266), 4.0),     # the larger error on the last spacing
    ((0, 96, 180, 271), 6.0),     # the larger error on the first
])
def test_worst_of_unequal_errors_in_both_orders(offsets, worst):
    _, err, _ = quad_errors(*four(offsets))
    assert err == pytest.approx(worst, abs=1e-9)


def test_degrees_are_shares_of_the_period_not_fixed_times():
    # the same skew in seconds at half the frequency is half the angle
    skew = 5e-12
    a = [clock(0), clock(90) + skew, clock(180), clock(270)]
    b = [clock(0, period=2 * T), clock(90, period=2 * T) + skew,
         clock(180, period=2 * T), clock(270, period=2 * T)]
    _, err_a, _ = quad_errors(*a)
    _, err_b, _ = quad_errors(*b)
    assert err_a == pytest.approx(skew * F * 360, rel=1e-6)     # 1.44 deg
    assert err_b == pytest.approx(err_a / 2, rel=1e-6)


def test_averaged_over_cycles_with_standard_error():
    # ck90 alternates +-1 deg about 92: mean error 2, per-cycle spread 1
    e = four((0, 90, 180, 270), n=41)
    e[1] = e[1] + (2 + np.where(np.arange(41) % 2, 1.0, -1.0)) / 360 * T
    signed, err, se = quad_errors(*e)
    assert err == pytest.approx(2, abs=1e-3)
    assert signed[0] == pytest.approx(2, abs=1e-3) and signed[1] == pytest.approx(-2, abs=1e-3)
    # 40 whole cycles, standard deviation about 1 deg
    assert se == pytest.approx(1 / math.sqrt(40), rel=0.05)


def test_spacings_sum_to_a_turn_and_edges_start_after_ck0():
    # ck270's first edge before ck0's first: the cycles start at ck0
    e = four((0, 90, 180, 270))
    e[3] = np.concatenate([[e[0][0] - T / 4], e[3]])
    s = spacings_deg(*e)
    assert np.allclose(s.sum(axis=1), 360)
    assert np.allclose(s, 90)
    assert cycles(*e).shape[1] == 5


@pytest.mark.parametrize("offsets", [
    (0, 270, 180, 90),            # the quadrature phases swapped: order reversed
    (0, 180, 90, 270),            # ck90 and ck180 swapped
])
def test_swapped_phases_fail(offsets):
    with pytest.raises(QuadError):
        quad_errors(*four(offsets))


def test_a_missed_edge_fails():
    e = four((0, 90, 180, 270))
    e[2] = np.delete(e[2], 7)
    with pytest.raises(QuadError):
        quad_errors(*e)


def test_a_phase_at_another_rate_fails():
    e = four((0, 90, 180, 270))
    e[1] = clock(90, period=T * 1.1)
    with pytest.raises(QuadError):
        quad_errors(*e)


@pytest.mark.parametrize("bad", [
    [],                                       # no edges
    [1e-9, float("nan"), 3e-9],               # NaN
    [3e-9, 2e-9, 4e-9],                       # not increasing
    [[1e-9, 2e-9]],                           # two-dimensional
])
def test_garbled_edges_fail(bad):
    e = four((0, 90, 180, 270))
    e[2] = bad
    with pytest.raises(QuadError):
        quad_errors(*e)


def test_too_few_cycles_fail_and_is_a_measure_error():
    with pytest.raises(MeasureError):
        quad_errors(*four((0, 90, 180, 270), n=5), min_cycles=8)
    with pytest.raises(QuadError):
        quad_errors(*four((0, 90, 180, 270)), min_cycles=1)


# --- the search ---------------------------------------------------------------

def test_nearest_band_on_a_log_scale_in_both_orders():
    # 760 is 5.1 % below 800, 845 5.5 % above: 760 is nearer on a log scale
    assert nearest_band({20: 760e6, 21: 845e6}, F) == 20
    assert nearest_band({20: 755e6, 21: 840e6}, F) == 21
    assert nearest_band({21: 845e6, 20: 760e6}, F) == 20
    assert nearest_band({3: None, 4: 790e6}, F) == 4


def test_nearest_band_fails_without_oscillation_or_with_garbage():
    with pytest.raises(QuadError):
        nearest_band({1: None, 2: None}, F)
    with pytest.raises(QuadError):
        nearest_band({1: -5e8}, F)
    with pytest.raises(QuadError):
        nearest_band({1: "fast"}, F)


def test_band_estimate_on_the_geometric_line():
    # 4.5 % steps from 500 MHz at band 10: 800 MHz lies at 10 + ln(1.6)/ln(1.045)
    f15 = 500e6 * 1.045 ** 5
    f31 = 500e6 * 1.045 ** 21
    assert band_estimate(f15, f31, 15, 31, F) == math.floor(10 + math.log(1.6) / math.log(1.045) + 0.5)
    # extrapolated below the surveyed bands, clipped at the bank's ends
    assert band_estimate(900e6, 1300e6, 15, 31, 850e6) < 15
    assert band_estimate(900e6, 1300e6, 15, 31, 1e6) == 0
    assert band_estimate(300e6, 600e6, 0, 15, 5e9) == 31
    with pytest.raises(QuadError):
        band_estimate(1300e6, 900e6, 15, 31, F)     # bands out of order


def test_next_band_walks_towards_the_target_and_stops_when_bracketed():
    assert next_band({21: 770e6}, F) == 22
    assert next_band({21: 830e6}, F) == 20
    assert next_band({21: 770e6, 22: 805e6}, F) is None
    assert next_band({21: 770e6, 22: 790e6}, F) == 23
    assert next_band({31: 790e6}, F) is None          # top of the bank
    assert next_band({0: 820e6}, F) is None           # bottom


def test_secant_first_step_from_the_design_gain_then_the_slope():
    # 2 % slow at vctl = 0 with 0.10 per volt: +0.198 V
    v = secant([(0.0, F / 1.02)], F, 0.10, -0.8, 0.8)
    assert v == pytest.approx(math.log(1.02) / 0.10)
    # a ring with twice the gain: the secant lands on it exactly
    f = lambda x: F / 1.02 * math.exp(0.20 * x)      # noqa: E731
    pts = [(0.0, f(0.0)), (v, f(v))]
    v2 = secant(pts, F, 0.10, -0.8, 0.8)
    assert f(v2) == pytest.approx(F, rel=1e-9)
    # too fast: the step goes down; clipped at the window
    assert secant([(0.0, F * 1.02)], F, 0.10, -0.8, 0.8) < 0
    assert secant([(0.0, F / 2)], F, 0.10, -0.8, 0.8) == 0.8


def test_secant_ignores_a_slope_of_the_wrong_sign_and_fails_on_garbage():
    v = secant([(0.0, F / 1.01), (0.1, F / 1.02)], F, 0.10, -0.8, 0.8)
    assert v == pytest.approx(0.1 + math.log(1.02) / 0.10)
    with pytest.raises(QuadError):
        secant([], F, 0.10, -0.8, 0.8)
    with pytest.raises(QuadError):
        secant([(0.0, 0.0)], F, 0.10, -0.8, 0.8)
    with pytest.raises(QuadError):
        secant([(0.0, F)], F, -0.1, -0.8, 0.8)


def test_tune_next_runs_then_measures_the_secants_point():
    f = lambda x: F / 1.02 * math.exp(0.11 * x)      # noqa: E731
    # one point (the band at vctl = 0, 2 % slow): a run at the design step
    step, v = tune_next([(0.0, f(0.0))], F, 0.10, -0.8, 0.8, 0.001, 0.005)
    assert step == "run" and v == pytest.approx(math.log(1.02) / 0.10)
    # that run lands 0.2 % short: within near, the secant is measured unrun
    pts = [(0.0, f(0.0)), (v, f(v))]
    assert abs(f(v) / F - 1) == pytest.approx(0.0020, abs=1e-4)
    step, v2 = tune_next(pts, F, 0.10, -0.8, 0.8, 0.001, 0.005)
    assert step == "measure" and f(v2) == pytest.approx(F, rel=1e-9)
    # outside near, another run; within aim, the last run's own control
    assert tune_next(pts, F, 0.10, -0.8, 0.8, 0.001, 0.001)[0] == "run"
    assert tune_next([(0.0, F * 1.0009)], F, 0.10, -0.8, 0.8, 0.001, 0.005) == ("measure", 0.0)
    # one point within near but no slope of its own yet: a run, not a guess
    assert tune_next([(0.0, F * 1.004)], F, 0.10, -0.8, 0.8, 0.001, 0.005)[0] == "run"


def test_tune_next_stops_at_the_windows_end_and_fails_on_garbage():
    # far too slow: the step clips at +0.8 V, run once; the next clips again
    pts = [(0.0, F / 2)]
    assert tune_next(pts, F, 0.10, -0.8, 0.8, 0.001, 0.005) == ("run", 0.8)
    pts.append((0.8, F / 1.9))
    assert tune_next(pts, F, 0.10, -0.8, 0.8, 0.001, 0.005) == ("clipped", 0.8)
    for bad in ([], [(0.0, float("nan"))], [(0.0, -F)]):
        with pytest.raises(QuadError):
            tune_next(bad, F, 0.10, -0.8, 0.8, 0.001, 0.005)
    with pytest.raises(QuadError):
        tune_next([(0.0, F)], F, 0.10, -0.8, 0.8, 0.005, 0.001)   # aim above near
    with pytest.raises(QuadError):
        tune_next([(0.0, F)], F, 0.10, -0.8, 0.8, 0.0, 0.005)
