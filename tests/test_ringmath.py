import math

import pytest

from hipq.ringmath import (RingMathError, band_span, kvco_per_volt, kvco_range,
                           overlap_pct, rail_stalls, stalls)


def test_band_span_known():
    assert band_span([300, 310, 320, 335, 350]) == (300, 350)
    # order of the points does not matter for the span
    assert band_span([350, 300, 320]) == (300, 350)


def test_band_span_rejects_holes():
    for bad in ([300, None, 320], [300, float("nan"), 320], [300, -1, 320],
                [300, "x", 320], [300]):
        with pytest.raises(RingMathError):
            band_span(bad)


def test_overlap_known_answer():
    # 100 x (top b - bottom b+1) / bottom b+1: 100 x (110 - 100) / 100 = 10
    # and 100 x (125 - 120) / 120 = 4.1667; the least is taken.
    spans = [(90, 110), (100, 125), (120, 140)]
    assert overlap_pct(spans) == pytest.approx(100 * 5 / 120)


def test_overlap_least_in_both_orders():
    a = [(90, 110), (100, 125), (120, 140)]    # 10 %, then 4.17 %
    b = [(90, 105), (100, 125), (110, 140)]    # 5 %, then 13.6 %
    assert overlap_pct(a) == pytest.approx(4.1667, abs=1e-3)
    assert overlap_pct(b) == pytest.approx(5.0)


def test_overlap_gap_is_negative():
    assert overlap_pct([(90, 100), (110, 130)]) == pytest.approx(-100 * 10 / 110)


def test_overlap_band_not_above_counts_minus_100():
    # code 1 sits below code 0: a swapped weight
    assert overlap_pct([(100, 120), (95, 118), (115, 140)]) == -100.0
    # bottom above, top not above
    assert overlap_pct([(100, 130), (105, 125)]) == -100.0


def test_overlap_rejects_garbage():
    for bad in ([(100, 120)], [(100, 120), (110, None)], [(100, 120), (130, 110)],
                [(100, 120), 5], [(100, 120), (float("inf"), 200)]):
        with pytest.raises(RingMathError):
            overlap_pct(bad)


def test_stalls():
    good = [300, 310, 320, 330, 340, 350, 380]
    assert not stalls(good)
    assert stalls([None, 310, 320, 330, 340, 350, 380])      # no oscillation at a rail
    assert stalls([300, 310, 320, 330, 340, 350, 345])       # folds back at the top rail
    assert stalls([310, 310, 320, 330, 340, 350, 380])       # flat: not rising
    assert rail_stalls([good, good, [None] * 7, good[::-1]]) == 2


def test_stalls_rejects_garbage():
    for bad in ([300, 310], [300, 310, 320, 330, 340, 350, "x"],
                [300, 310, 320, 330, None, 350, float("nan")]):
        with pytest.raises(RingMathError):
            stalls(bad)
    with pytest.raises(RingMathError):
        rail_stalls([])


def test_kvco_known_answer_and_sign():
    # f(+0.4) - f(-0.4) = 80 over 0.8 V at 1000: 0.1 per volt
    assert kvco_per_volt(960, 1000, 1040) == pytest.approx(0.1)
    # swapped edges: falling with vctl gives a negative gain
    assert kvco_per_volt(1040, 1000, 960) == pytest.approx(-0.1)
    # a factor of 2 in f(0) shows
    assert kvco_per_volt(960, 2000, 1040) == pytest.approx(0.05)


def test_kvco_range_both_orders():
    t1 = (960, 1000, 1040)    # 0.10
    t2 = (470, 500, 530)      # 0.15
    assert kvco_range([t1, t2]) == pytest.approx((0.1, 0.15))
    assert kvco_range([t2, t1]) == pytest.approx((0.1, 0.15))


def test_kvco_rejects_garbage():
    for bad in ((None, 1000, 1040), (960, 0, 1040), (960, 1000, math.nan)):
        with pytest.raises(RingMathError):
            kvco_per_volt(*bad)
    with pytest.raises(RingMathError):
        kvco_range([])
