"""Known answers for hipq.loopgain: the linear loop, local Kvco, and the bands
calibration can choose."""
import math
import re
from pathlib import Path

import pytest

from hipq import loopgain as lg

# --- the linear loop --------------------------------------------------------

# A second-order loop (C2 = 0) worked by hand: I = 25 uA, Kvco = 80 MHz/V,
# N = 16, so 2 I Kvco / N = 250 A/(V s). For zeta = 1/sqrt(2) and
# fn = 1 MHz: C1 = 250 / (2 pi 1e6)^2 = 6.3326 pF, R = 2 zeta wn / 250 =
# 35.543 kOhm. Closed form: -3 dB at fn sqrt(2 + sqrt(5)) = 2.0582 MHz,
# peak |H|^2 = golden ratio: 2.0899 dB.
HAND = dict(icp=25e-6, r=35543.0, c1=6.3326e-12, c2=0.0, kvco=80e6, n=16)


def test_second_order_by_hand():
    loop = lg.Loop(**HAND)
    assert lg.bandwidth(loop) == pytest.approx(2.0582e6, rel=2e-4)
    assert lg.peaking(loop) == pytest.approx(2.0899, abs=2e-3)


@pytest.mark.parametrize("change", [{"icp": 50e-6}, {"kvco": 160e6}, {"n": 8},
                                    {"icp": 12.5e-6}, {"kvco": 40e6}])
def test_a_factor_of_two_moves_the_bandwidth(change):
    # a factor of 2 in Icp, Kvco or N must not pass for the hand answer
    bw = lg.bandwidth(lg.Loop(**{**HAND, **change}))
    assert abs(bw / 2.0582e6 - 1) > 0.2


def test_nominal_loop_values():
    # the integration notes' loop: 28.6 uA, 29.5 kOhm, 26 pF, 0.87 pF,
    # 80 MHz/V, N = 16: 1.83 MHz and 1.0 dB (scripts/loopcalc.py, same code)
    loop = lg.Loop(icp=28.6e-6, r=29.5e3, c1=26e-12, c2=0.87e-12, kvco=80e6, n=16)
    assert lg.bandwidth(loop) / 1e6 == pytest.approx(1.825, abs=0.005)
    assert lg.peaking(loop) == pytest.approx(1.01, abs=0.02)
    assert loop.loop_gain_v == pytest.approx(2 * 28.6e-6 * 29.5e3 * 80e6 / 16, rel=1e-12)


def test_spread_picks_worst_in_both_orders():
    lo = lg.figures(lg.Loop(icp=28.6e-6, r=29.5e3, c1=26e-12, c2=0.87e-12, kvco=55e6, n=16))
    hi = lg.figures(lg.Loop(icp=28.6e-6, r=29.5e3, c1=26e-12, c2=0.87e-12, kvco=110e6, n=16))
    assert lo["bandwidth_mhz"] < hi["bandwidth_mhz"]
    for rows in ([lo, hi], [hi, lo]):
        w = lg.spread(rows)
        assert w["bandwidth_min_mhz"] == lo["bandwidth_mhz"]
        assert w["bandwidth_max_mhz"] == hi["bandwidth_mhz"]
        assert w["peaking_max_db"] == max(lo["peaking_db"], hi["peaking_db"])


# --- local Kvco ----------------------------------------------------------------

TABLE = [(-0.8, 700e6), (-0.4, 740e6), (0.0, 780e6), (0.4, 810e6), (0.8, 830e6)]


def test_local_kvco_is_the_segment_holding_the_target():
    vctl, kvco = lg.lock_point(TABLE, 800e6)
    assert kvco == pytest.approx(30e6 / 0.4)             # 75 MHz/V, the 0..0.4 V segment
    assert vctl == pytest.approx(20e6 / 75e6)
    assert lg.local_kvco(TABLE, 735e6) == pytest.approx(100e6)   # -0.8..-0.4 V
    assert lg.local_kvco(TABLE, 825e6) == pytest.approx(50e6)    # 0.4..0.8 V
    # the order the points come in does not matter
    assert lg.lock_point(TABLE[::-1], 800e6) == lg.lock_point(TABLE, 800e6)


def test_local_kvco_outside_or_folded_fails():
    with pytest.raises(lg.LoopError):
        lg.local_kvco(TABLE, 690e6)
    with pytest.raises(lg.LoopError):
        lg.local_kvco(TABLE, 831e6)
    folded = [(-0.8, 700e6), (0.0, 780e6), (0.8, 770e6)]
    with pytest.raises(lg.LoopError):
        lg.local_kvco(folded, 775e6)
    with pytest.raises(lg.LoopError):
        lg.local_kvco([(0.0, 780e6)], 780e6)
    with pytest.raises(lg.LoopError):
        lg.local_kvco([(0.0, 780e6), (0.0, 790e6)], 785e6)
    with pytest.raises(lg.LoopError):
        lg.local_kvco([(0.0, 780e6), (0.4, float("nan"))], 785e6)


def test_freq_at_and_extrapolation():
    assert lg.freq_at(TABLE, 0.2) == pytest.approx(795e6)
    with pytest.raises(lg.LoopError):
        lg.freq_at(TABLE, 0.84)
    # beyond the window, the end segment continues (as the model does)
    assert lg.freq_at(TABLE, 0.84, extrapolate=True) == pytest.approx(832e6)
    assert lg.freq_at(TABLE, -0.84, extrapolate=True) == pytest.approx(696e6)


# --- calibration ---------------------------------------------------------------

def test_counts():
    assert lg.counts(800e6, 16, 32) == [32]
    assert lg.counts(799e6, 16, 32) == [31, 32]
    assert lg.counts(500e6, 10, 64) == [64]
    assert lg.counts(400e6, 16, 32) == [16]


def geometric(step=1.06, f0=400e6, kvco=0.1):
    """Band b at vctl v: f0 step^b (1 + kvco v)."""
    return {(b, v): f0 * step ** b * (1 + kvco * v) for b in range(32) for v in (-0.8, 0.0, 0.8)}


def funcs(table):
    return (lambda b: table[(b, 0.0)], lambda b: (table[(b, -0.8)], table[(b, 0.8)]))


def test_search_and_check_plain():
    # 400 MHz x 1.06^b: band 11 is 759.3 MHz (5 % below 800), band 12 804.9
    # (0.6 % above): the search ends on 11. Its top at +0.8 V, 820.1 MHz,
    # counts 65 or 66 over 64 cycles against 66 needed: the check passes on
    # 11, or moves to 12 (740.5 to 869.3 MHz), which passes.
    t = geometric()
    finals, visited = lg.search_results(funcs(t)[0], 16)
    assert finals == {11}
    assert visited == {16, 8, 12, 10, 11}
    chosen, can_fail, needed = lg.calibration_choices(*funcs(t), 16)
    assert chosen == {11, 12}
    assert not can_fail
    assert needed == {16, 8, 12, 10, 11}


def test_check_moves_down_on_a_band_with_little_reach_below():
    # 3 % steps, band 11 at 796 MHz at vctl = 0 but only 788 MHz at -0.8 V:
    # counted over 64 cycles that is 63 or 64, above the 62 allowed, so the
    # check moves down to band 10 (711 to 835 MHz), which passes. Band 11's
    # count at vctl = 0 (63.7 of 64) leaves the last search bit open, so the
    # search may also end on 10 directly: either way 10 is chosen.
    t = geometric(step=1.03, f0=796e6 / 1.03 ** 11)
    t[(11, -0.8)] = 0.99 * 796e6
    f_zero, f_end = funcs(t)
    finals, _ = lg.search_results(f_zero, 16)
    assert finals == {10, 11}
    c, fail, checked = lg.check_results(f_end, 11, 16)
    assert (c, fail, checked) == ({10}, False, {10, 11})
    chosen, can_fail, _ = lg.calibration_choices(f_zero, f_end, 16)
    assert chosen == {10}
    assert not can_fail


def test_unequal_tables_in_both_orders():
    # two tables that differ only in which band of a pair is wide: the
    # choice follows the band, not the order bands are looked at
    base = geometric()
    narrow_up = dict(base)
    narrow_up[(11, 0.8)] = 1.01 * base[(11, 0.0)]          # 11 cannot reach 1.02 x 800
    chosen, _, _ = lg.calibration_choices(*funcs(narrow_up), 16)
    assert chosen == {12}
    rev = {k: narrow_up[k] for k in sorted(narrow_up, reverse=True)}
    assert lg.calibration_choices(*funcs(rev), 16)[0] == {12}


def test_check_can_fail():
    # every band reaches only +-1 %: no band brackets the target with 2 % spare
    t = {(b, v): 400e6 * 1.06 ** b * (1 + 0.0125 * v) for b in range(32) for v in (-0.8, 0.0, 0.8)}
    why = []
    chosen, can_fail, _ = lg.calibration_choices(*funcs(t), 16, why=why)
    assert chosen == set()
    assert can_fail
    assert why and all("ask for a second move" in w for w in why)


def scaled(top=None, bottom=None, n=16):
    """geometric() scaled so that band 31's top (+0.8 V) is `top` x the
    target, or band 0's bottom (-0.8 V) is `bottom` x the target."""
    t = geometric()
    if top is not None:
        k = top * n * lg.F_REF / t[(31, 0.8)]
    else:
        k = bottom * n * lg.F_REF / t[(0, -0.8)]
    return {key: k * f for key, f in t.items()}


def test_end_code_with_a_short_margin_closes():
    # band 31's top 1.3 % over 800 MHz: 64.8 counts, 64 or 65 against the
    # 66 the margin wants; no code above, the counts bracket 64: it closes
    t = scaled(top=1.013)
    assert set(lg._check_outcomes(*funcs(t)[1](31), 31, 16)) == {"end"}
    assert lg.check_results(funcs(t)[1], 31, 16) == ({31}, False, {31})
    chosen, can_fail, _ = lg.calibration_choices(*funcs(t), 16)
    assert (chosen, can_fail) == ({31}, False)
    # band 0's bottom 1.3 % under 500 MHz: 63.2 counts, 63 or 64 against 62
    t = scaled(bottom=1 / 1.013, n=10)
    assert set(lg._check_outcomes(*funcs(t)[1](0), 0, 10)) == {"end"}
    chosen, can_fail, _ = lg.calibration_choices(*funcs(t), 10)
    assert (chosen, can_fail) == ({0}, False)


def test_end_code_out_of_reach_fails():
    # band 31's top 2 % short of 800 MHz: 62.7 counts, under 64 either way
    t = scaled(top=1 / 1.02)
    assert set(lg._check_outcomes(*funcs(t)[1](31), 31, 16)) == {"fail"}
    why = []
    chosen, can_fail, _ = lg.calibration_choices(*funcs(t), 16, why=why)
    assert (chosen, can_fail) == (set(), True)
    # 62.7 counts at the top, 53.5 at the bottom (0.92 / 1.08 of it)
    assert why == ["search on 31: end code 31 counts 53 and 62 or 53 and 63 or 54 and 62 "
                   "or 54 and 63 of 64, which do not bracket 64, and there is no code beyond it"]
    # band 0's bottom 2 % above 500 MHz: 65.3 counts
    t = scaled(bottom=1.02, n=10)
    chosen, can_fail, _ = lg.calibration_choices(*funcs(t), 10)
    assert (chosen, can_fail) == (set(), True)


def test_end_code_a_count_short_of_the_target():
    # band 31's top 0.5 % short: 63.7 counts, 63 (fail) or 64, which closes
    # on a band that cannot hold 800 MHz: no code chosen, and a way to fail
    t = scaled(top=0.995)
    assert set(lg._check_outcomes(*funcs(t)[1](31), 31, 16)) == {"end", "fail"}
    why = []
    assert lg.check_results(funcs(t)[1], 31, 16, why=why)[:2] == (set(), True)
    assert len(why) == 2
    # 63.7 counts at the top, 54.2 at the bottom
    assert "end code 31 counts 54 and 64 or 55 and 64 of 64 and closes" in why[0]
    assert "against 800.00: LOCKING times out" in why[0]
    assert "end code 31 counts 54 and 63 or 55 and 63 of 64, which do not bracket" in why[1]


def test_middle_code_moves_once_then_the_end_code_closes():
    # bands 30 and 31 rise only 1.2 % from 0 to +0.8 V; 31 sits 0.2 % over
    # 800 MHz at 0 V. Band 30 is a middle code: its top counts 59 or 60, so
    # it moves up once; band 31's top counts 64 or 65 and closes there.
    t = geometric()
    k = 1.002 * 800e6 / t[(31, 0.0)]
    t = {key: k * f for key, f in t.items()}
    for b in (30, 31):
        t[(b, 0.8)] = 1.012 * t[(b, 0.0)]
    assert set(lg._check_outcomes(*funcs(t)[1](30), 30, 16)) == {"up"}
    assert lg.check_results(funcs(t)[1], 30, 16) == ({31}, False, {30, 31})
    # band 31 with its counts 63 or 64 and 64 or 65 on a narrow reach: the
    # counts add to 128 or more at some phases, the move goes down to 30
    # (a middle code), and the end rule does not apply there
    t[(31, -0.8)] = 0.99 * 800e6
    t[(31, 0.8)] = 1.01 * 800e6
    assert set(lg._check_outcomes(*funcs(t)[1](31), 31, 16)) == {"end", "down"}


def test_search_ambiguity_gives_both_codes():
    # band 12 at 0.99 x 800 MHz: over 32 cycles it counts 31 or 32, so its
    # bit may go either way; band 13 is well above
    t = geometric()
    for v in (-0.8, 0.0, 0.8):
        t[(12, v)] = 0.99 * 800e6 * (1 + 0.1 * v)
    f_zero, _ = funcs(t)
    finals, _ = lg.search_results(f_zero, 16)
    # counted 31 at bit 2 the search keeps 12 and ends there; counted 32 it
    # drops it and ends on 11 (10 and 11 both below)
    assert finals == {11, 12}


def test_search_needs_a_missing_code():
    t = geometric()
    del t[(8, 0.0)]
    with pytest.raises(KeyError):
        lg.search_results(funcs(t)[0], 16)


def test_bad_frequency_fails():
    with pytest.raises(lg.LoopError):
        lg.counts(0.0, 16, 32)
    with pytest.raises(lg.LoopError):
        lg.counts(float("nan"), 16, 32)


def test_check_constants_are_the_logics():
    text = (Path(__file__).resolve().parent.parent / "rtl" / "hipq_seq.sv").read_text()
    par = {k: int(v) for k, v in re.findall(
        r"parameter int unsigned (W_LAST|CHK_LO|CHK_HI)\s*=\s*(\d+)", text)}
    w, spare = lg.CHECK_WINDOW, lg.CHECK_SPARE
    assert par == {"W_LAST": w, "CHK_LO": math.floor(w * (1 - spare)),
                   "CHK_HI": math.ceil(w * (1 + spare))}
