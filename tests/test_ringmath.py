import math

import pytest

from hipq.ringmath import (WINDOW, RingMathError, band_span, bit_steps, bit_weight_err_pct,
                           kvco_per_volt, kvco_range, local_slopes, overlap_pct, rail_stalls,
                           slope_range, stalls)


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


# --- local slopes over the window -------------------------------------------

def test_local_slopes_known_answer():
    # each segment: the step over 0.4 V, divided by the segment's mean;
    # the first, -0.8 .. -0.4 V: (976 - 960) / 0.4 / 968 = 0.041322 per volt
    f = [960, 976, 1000, 1040, 1080]
    want = [(976 - 960) / 0.4 / 968, (1000 - 976) / 0.4 / 988,
            (1040 - 1000) / 0.4 / 1020, (1080 - 1040) / 0.4 / 1060]
    assert local_slopes(f) == pytest.approx(want)
    assert local_slopes(f)[0] == pytest.approx(0.041322, abs=1e-6)


def test_local_slope_factor_of_two_and_sign():
    # 0.1 per volt on a segment of 0.4 V: 1000 -> 1040.816 (mean 1020.408)
    lo, hi = 1000.0, 1000.0 * (1 + 0.02) / (1 - 0.02)
    assert local_slopes([lo, hi], vctl=(0.0, 0.4)) == pytest.approx([0.1])
    # the segment's mean, not its low end or twice the span: a factor of 2 in
    # the step or in the voltage shows
    assert local_slopes([lo, lo + 2 * (hi - lo)], vctl=(0.0, 0.4))[0] == pytest.approx(0.2, rel=0.03)
    assert local_slopes([lo, hi], vctl=(0.0, 0.8)) == pytest.approx([0.05])
    # falling with vctl: a negative slope, never its magnitude
    assert local_slopes([hi, lo], vctl=(0.0, 0.4)) == pytest.approx([-0.1])


def test_slope_range_both_orders():
    a = [940, 970, 1000, 1040, 1085]      # least 0.0783 (second segment 0.0761)
    b = [880, 940, 1000, 1060, 1120]      # 0.1648 ... 0.1376
    ka, kb = local_slopes(a), local_slopes(b)
    want = (min(ka + kb), max(ka + kb))
    assert slope_range([a, b]) == pytest.approx(want)
    assert slope_range([b, a]) == pytest.approx(want)
    assert want[0] == pytest.approx(min(ka)) and want[1] == pytest.approx(max(kb))
    # the least slope anywhere in a band, not at its centre
    c = [950, 952, 1000, 1040, 1080]      # 0.0053 on its lowest segment
    assert slope_range([a, c])[0] == pytest.approx(2 / 0.4 / 951)
    assert slope_range([c, a])[0] == pytest.approx(2 / 0.4 / 951)


def test_slopes_reject_garbage():
    for bad in ([960, None, 1000, 1040, 1080], [960, 976, float("nan"), 1040, 1080],
                [960, 976, -1, 1040, 1080], [960, "x", 1000, 1040, 1080],
                [960, 976, 1000, 1040], [1000]):
        with pytest.raises(RingMathError):
            local_slopes(bad)
    with pytest.raises(RingMathError):
        local_slopes([1, 2, 3], vctl=(0.0, 0.4, 0.4))       # not rising
    with pytest.raises(RingMathError):
        local_slopes([1, 2], vctl=(0.4, 0.0))               # swapped points
    with pytest.raises(RingMathError):
        local_slopes([1, 2], vctl=(0.0, "a"))
    with pytest.raises(RingMathError):
        slope_range([])
    with pytest.raises(RingMathError):
        slope_range([[960, 976, 1000, 1040, 1080], [960, 976, None, 1040, 1080]])
    assert len(WINDOW) == 5


# --- band bit weights ---------------------------------------------------------

def _bank(step=1.05, f0=300.0, bit3=1.0):
    """Codes 0, 1, 2, 4, 8, 16, 31 of an ideal geometric bank; bit3 scales
    bit 3's step (in log)."""
    f = {b: f0 * step ** b for b in (0, 1, 2, 4, 16, 31)}
    f[8] = f0 * step ** (8 * bit3)
    return f


def test_bit_weights_known_answer():
    assert bit_weight_err_pct(_bank()) == pytest.approx(0.0, abs=1e-9)
    # bit 3 steps half as far: -50 % of its share
    f = _bank(bit3=0.5)
    assert bit_steps(f)[3] == pytest.approx(-50.0)
    assert bit_weight_err_pct(f) == pytest.approx(50.0)
    # twice as far: +100 %
    assert bit_steps(_bank(bit3=2.0))[3] == pytest.approx(100.0)
    # a bit that steps the wrong way reads below -100
    assert bit_steps(_bank(bit3=-0.5))[3] == pytest.approx(-150.0)
    assert bit_weight_err_pct(_bank(bit3=-0.5)) == pytest.approx(150.0)


def test_bit_weights_by_hand():
    # f0 = 100, f31 = 100 e^3.1: span 3.1, bit k's share 0.1 x 2^k;
    # bit 0 steps 0.12 (+20 %), bit 2 steps 0.3 (-25 %), the rest exact
    f = {0: 100.0, 1: 100 * math.exp(0.12), 2: 100 * math.exp(0.2), 4: 100 * math.exp(0.3),
         8: 100 * math.exp(0.8), 16: 100 * math.exp(1.6), 31: 100 * math.exp(3.1)}
    s = bit_steps(f)
    assert s[0] == pytest.approx(20.0)
    assert s[2] == pytest.approx(-25.0)
    assert s[1] == pytest.approx(0.0, abs=1e-9)
    assert bit_weight_err_pct(f) == pytest.approx(25.0)


def test_bit_weights_worst_in_both_orders():
    # +30 % on bit 1 and -20 % on bit 4, then the reverse: the larger either way
    base = {b: 100 * math.exp(0.1 * b) for b in (0, 1, 2, 4, 8, 16, 31)}
    a = {**base, 2: 100 * math.exp(0.26), 16: 100 * math.exp(1.28)}
    b = {**base, 2: 100 * math.exp(0.16), 16: 100 * math.exp(2.08)}
    assert bit_weight_err_pct(a) == pytest.approx(30.0)
    assert bit_weight_err_pct(b) == pytest.approx(30.0)
    assert bit_steps(a)[4] == pytest.approx(-20.0) and bit_steps(b)[1] == pytest.approx(-20.0)


def test_bit_weights_reject_garbage():
    good = _bank()
    for drop in (0, 8, 31):
        bad = dict(good)
        del bad[drop]
        with pytest.raises(RingMathError):
            bit_weight_err_pct(bad)
    for val in (None, float("nan"), 0, -5, "x"):
        with pytest.raises(RingMathError):
            bit_weight_err_pct({**good, 4: val})
    with pytest.raises(RingMathError):            # band 31 not above band 0
        bit_weight_err_pct({**good, 31: good[0]})
    with pytest.raises(RingMathError):
        bit_weight_err_pct(None)
