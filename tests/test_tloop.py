"""Known-answer tests for the transistor loop run's measurements: the
open-loop frequency, the phase-error trace at the PFD, its drift, settling
detection, pulse widths, and the reading of a paused ngspice log."""
import numpy as np
import pytest

from hipq import tloop
from hipq.measure import (MeasureError, edge_frequency, phase_drift,
                          phase_error_trace, pulse_widths, settle_time)
from hipq.spice import SpiceError

F_REF = 50e6
T_REF = 1 / F_REF


# --- the open loop's frequency ------------------------------------------------

def test_edge_frequency_known_answer():
    # 800.4 MHz (+500 ppm) from 40 edges, window cutting a few off each end
    e = 3e-9 + np.arange(60) / 800.4e6
    f = edge_frequency(e, 10e-9, 60e-9)
    assert f == pytest.approx(800.4e6, rel=1e-9)
    assert (f / 800e6 - 1) * 1e6 == pytest.approx(500, abs=0.01)


def test_edge_frequency_not_a_factor_of_two():
    # rising edges only: an edge list holding both edges would read double;
    # a record of every second edge reads half
    e = np.arange(40) / 800e6
    assert edge_frequency(e, 0, 1) == pytest.approx(800e6, rel=1e-9)
    assert edge_frequency(e[::2], 0, 1) == pytest.approx(400e6, rel=1e-9)


def test_edge_frequency_least_squares_not_end_points():
    # one late last edge moves an end-point estimate by 10 ps / 39 periods;
    # the fit moves by much less
    e = np.arange(40) / 800e6
    e[-1] += 10e-12
    f = edge_frequency(e, 0, 1)
    end_points = 39 / (e[-1] - e[0])
    assert abs(f - 800e6) < abs(end_points - 800e6) / 2


@pytest.mark.parametrize("bad", [
    np.r_[np.arange(20), 20.5, np.arange(21, 30)] / 800e6,   # a doubled edge
    np.r_[np.arange(20), np.arange(21, 30)] / 800e6,         # a missed edge
    np.arange(5) / 800e6,                                    # too few
    np.r_[np.arange(20), 19.5] / 800e6,                      # not increasing
    np.r_[np.arange(20), np.nan] / 800e6,                    # NaN
])
def test_edge_frequency_rejects(bad):
    with pytest.raises(MeasureError):
        edge_frequency(bad, 0, 1)


# --- the phase-error trace ----------------------------------------------------

def _ref(n, t0=100e-9):
    return t0 + np.arange(n) * T_REF


def test_trace_known_answer_and_sign():
    ref = _ref(10)
    pe_true = 1e-9 * 0.8 ** np.arange(10)          # fb lags: positive
    fb = ref + pe_true
    # edges before the close are ignored on both sides
    k, t, pe = phase_error_trace(np.r_[60e-9, 80e-9, ref], np.r_[61e-9, fb],
                                 81e-9, F_REF)
    assert k.tolist() == list(range(10))
    assert t == pytest.approx(ref)
    assert pe == pytest.approx(pe_true, abs=1e-18)
    # swapped: ref given as fb and fb as ref reads the opposite sign
    _, _, neg = phase_error_trace(fb, ref, 81e-9, F_REF)
    assert neg == pytest.approx(-pe_true, abs=1e-18)


def test_trace_fb_first_reads_negative():
    ref = _ref(5)
    fb = ref - 0.3e-9
    _, _, pe = phase_error_trace(ref, fb, 81e-9, F_REF)
    assert pe == pytest.approx(np.full(5, -0.3e-9))


def test_trace_rejects_a_slipped_loop():
    ref = _ref(10)
    fb = ref[:7] + 1e-9                 # fb stopped after seven edges
    with pytest.raises(MeasureError):
        phase_error_trace(ref, fb, 81e-9, F_REF)


def test_trace_rejects_pairs_a_period_apart():
    ref = _ref(10)
    fb = ref + 1e-9
    fb[5:] += T_REF                     # one fb edge missing in the middle
    fb = fb[fb < ref[-1] + 2 * T_REF]
    with pytest.raises(MeasureError):
        phase_error_trace(ref, np.r_[fb[:5], fb[5:]], 81e-9, F_REF)


@pytest.mark.parametrize("ref,fb", [
    (np.array([]), np.array([])),                       # nothing
    (_ref(1), _ref(1) + 1e-9),                          # one pair
    (_ref(5)[::-1], _ref(5) + 1e-9),                    # not increasing
    (np.r_[_ref(4), np.nan], _ref(5) + 1e-9),           # NaN
])
def test_trace_rejects_garbled(ref, fb):
    with pytest.raises(MeasureError):
        phase_error_trace(ref, fb, 81e-9, F_REF)


# --- drift -----------------------------------------------------------------------

def test_drift_known_answer_both_signs():
    t = _ref(20)
    pe = 5e-12 + 1.5e-12 * np.arange(20)   # 1.5 ps a cycle: 28.5 ps over 19
    assert phase_drift(t, pe) == pytest.approx(28.5e-12, rel=1e-9)
    assert phase_drift(t, pe[::-1]) == pytest.approx(-28.5e-12, rel=1e-9)
    assert phase_drift(t, np.full(20, 7e-12)) == pytest.approx(0, abs=1e-21)


@pytest.mark.parametrize("t,pe", [
    (_ref(2), np.zeros(2)),
    (_ref(5), np.zeros(4)),
    (_ref(5), np.r_[np.zeros(4), np.nan]),
    (_ref(5)[::-1], np.zeros(5)),
])
def test_drift_rejects(t, pe):
    with pytest.raises(MeasureError):
        phase_drift(t, pe)


# --- settling ----------------------------------------------------------------------

def _settling_clock(t_close, t_end, tau, dev0, f=800e6):
    """Edges of an f clock whose phase deviation decays as dev0 exp(-t/tau)
    after t_close."""
    n = int((t_end - t_close) * f)
    ideal = t_close + np.arange(n) / f
    return ideal + dev0 * np.exp(-(ideal - t_close) / tau)


def test_settle_time_known_answer():
    t_close, t_end = 0.0, 2e-6
    e = _settling_clock(t_close, t_end, 0.2e-6, 1e-9)
    ts = settle_time(e, 800e6, t_close, t_end, 30e-12, 20, F_REF)
    # over a window [a, a + 2 tau] the deviation's mean is
    # dev0 exp(-a/tau) (1 - e^-2)/2 = 0.432 of its start, so the largest
    # deviation from it is 0.568 dev0 exp(-a/tau): below 30 ps once
    # a > tau ln(18.9) = 0.588 us, a window ending at 0.988 us; windows end
    # on 20 ns steps back from t_end, so 1.000 us
    assert ts == pytest.approx(1.0e-6, abs=1e-12)
    # a loop twice as slow settles much later
    e2 = _settling_clock(t_close, t_end, 0.4e-6, 1e-9)
    ts2 = settle_time(e2, 800e6, t_close, t_end, 30e-12, 20, F_REF)
    assert ts2 > ts + 0.4e-6


def test_settle_time_unsettled_and_off_frequency():
    t_close, t_end = 0.0, 1e-6
    slow = _settling_clock(t_close, t_end, 5e-6, 1e-9)
    assert settle_time(slow, 800e6, t_close, t_end, 30e-12, 20, F_REF) is None
    # a clean clock at 801 MHz is 1250 ppm off: never settled against 800
    e = np.arange(800) / 801e6
    assert settle_time(e, 800e6, 0, e[-1], 30e-12, 20, F_REF) is None
    # the same clock against its own frequency settles at the first window
    ts = settle_time(e, 801e6, 0, e[-1], 30e-12, 20, F_REF)
    assert ts == pytest.approx(e[-1] - np.floor(e[-1] * F_REF - 20 + 1e-9) * T_REF)


def test_settle_time_takes_the_last_bad_window():
    # settled, then disturbed by a 100 ps jump at 1.2 us: settles again
    # only once the jump leaves the window
    f = 800e6
    e = np.arange(int(2e-6 * f)) / f
    e[e > 1.2e-6] += 100e-12
    ts = settle_time(e, f, 0, e[-1], 30e-12, 20, F_REF)
    assert ts > 1.6e-6


@pytest.mark.parametrize("edges", [
    np.r_[np.arange(100), 98.5] / 800e6,
    np.r_[np.arange(100), np.nan] / 800e6,
])
def test_settle_time_rejects_garbled(edges):
    with pytest.raises(MeasureError):
        settle_time(edges, 800e6, 0, 1e-6, 30e-12, 20, F_REF)


def test_settle_time_rejects_short_record():
    e = np.arange(100) / 800e6
    with pytest.raises(MeasureError):
        settle_time(e, 800e6, 0, 100e-9, 30e-12, 20, F_REF)


# --- pump input pulses ------------------------------------------------------------

def test_pulse_widths_known_answer():
    t = np.linspace(0, 100e-9, 100001)           # 1 ps steps
    v = np.zeros_like(t)
    for k in range(5):
        v[(t >= 10e-9 + 20e-9 * k) & (t < 10e-9 + 20e-9 * k + 0.2e-9)] = 1.8
    w = pulse_widths(t, v, 0.9, 0, 100e-9)
    assert w.size == 5
    assert w == pytest.approx(np.full(5, 0.2e-9), abs=2e-12)
    # inverted: the low pulses read as 19.8 ns highs, four of them whole
    w_inv = pulse_widths(t, 1.8 - v, 0.9, 0, 100e-9)
    assert w_inv == pytest.approx(np.full(4, 19.8e-9), abs=2e-12)
    # a pulse cut by the window is left out
    assert pulse_widths(t, v, 0.9, 15e-9, 100e-9).size == 4


def test_pulse_widths_rejects_garbled():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        pulse_widths(t, np.zeros(10), 0.9, 0, 1e-9)
    with pytest.raises(MeasureError):
        pulse_widths(t, np.zeros(11), 0.9, 1e-9, 0)


# --- the paused ngspice log ----------------------------------------------------------

PAUSE = """\
 18: condition met: stop  when time > 3.6e-08
doAnalyses: Too many iterations without convergence

tran simulation interrupted
oa1 = 1.6e-08
 19: condition met: stop  when time > 6.6e-08
doAnalyses: pause requested

simulation interrupted
fbc = 5.9e-08
"""


def test_pause_free_takes_only_the_pauses():
    text = tloop.pause_free(PAUSE, 2)
    assert "interrupted" not in text and "doAnalyses" not in text
    assert "oa1 = 1.6e-08" in text and "fbc = 5.9e-08" in text


def test_pause_free_counts_pauses():
    with pytest.raises(SpiceError):
        tloop.pause_free(PAUSE, 3)
    with pytest.raises(SpiceError):
        tloop.pause_free(PAUSE.split(" 19:")[0], 2)


def test_pause_free_keeps_a_real_failure():
    bad = PAUSE + "doAnalyses: TRAN:  Timestep too small\nsimulation interrupted\n"
    text = tloop.pause_free(bad, 2)
    assert "simulation interrupted" in text
    # a stop followed by something else is no pause
    with pytest.raises(SpiceError):
        tloop.pause_free(" 1: condition met: stop when time > 1n\n"
                         "Error: no such vector\n", 1)


def test_divider_bits():
    assert tloop.divider_bits(16) == (1, 1, 0)
    assert tloop.divider_bits(10) == (0, 0, 0)
    assert tloop.divider_bits(13) == (0, 1, 1)
    for bad in (9, 17, 12.5):
        with pytest.raises(Exception):
            tloop.divider_bits(bad)


# --- the whole reading, on a synthetic record ---------------------------------------

def _wave(t, rises, falls, vdd=1.8, tr=50e-12):
    """A clock of straight edges (tr wide) through the given crossings."""
    pts_t, pts_v = [t[0]], [0.0]
    ev = sorted([(e, 1) for e in rises] + [(e, 0) for e in falls])
    level = 0.0
    if ev and ev[0][1] == 0:
        level = vdd
        pts_v[0] = vdd
    for e, up in ev:
        pts_t += [e - tr / 2, e + tr / 2]
        pts_v += [level, vdd if up else 0.0]
        level = vdd if up else 0.0
    pts_t.append(t[-1])
    pts_v.append(level)
    return np.interp(t, pts_t, pts_v)


def _record(swap=False, pm_s=5e-12):
    vdd = 1.8
    t_end = 81e-9 + 1.3e-6
    t = np.arange(0, t_end + 1e-15, 10e-12)
    f = 800e6
    k = np.arange(int(t_end * f) + 2)
    ideal = 0.3e-9 + k / f
    rises = ideal + pm_s * np.sin(2 * np.pi * 50e6 * ideal)
    falls = ideal + 0.5 / f + pm_s * np.sin(2 * np.pi * 50e6 * (ideal + 0.5 / f))
    ref_r = 1.05e-9 + np.arange(70) * T_REF
    ref_r = ref_r[ref_r < t_end - 11e-9]
    t_close = 81e-9
    after = ref_r > t_close
    pe = np.zeros(ref_r.size)
    pe[after] = 1e-9 * 0.7 ** np.arange(after.sum())
    pe[~after] = 3e-9
    fb_r = ref_r + pe
    up = ref_r + 0.1e-9
    w = {"time": t,
         "v(ck0)": _wave(t, rises[rises < t_end - 1e-10],
                         falls[falls < t_end - 1e-10]),
         "v(ref)": _wave(t, fb_r if swap else ref_r, (fb_r if swap else ref_r) + 10e-9),
         "v(fb)": _wave(t, ref_r if swap else fb_r, (ref_r if swap else fb_r) + 5e-9),
         "v(en)": _wave(t, [t_close], []),
         "v(rstn)": _wave(t, [39.5e-9, 79e-9], [37e-9, 74e-9]),
         "v(xa.up)": _wave(t, up, up + 240e-12),
         "v(xa.dn)": _wave(t, up, up + 230e-12),
         "v(xa.vcp)": np.full(t.size, 0.9 + 0.16),
         "v(xa.vcn)": np.full(t.size, 0.9 - 0.16),
         "v(xa.zp)": np.full(t.size, 0.9 + 0.165),
         "v(xa.zn)": np.full(t.size, 0.9 - 0.165)}
    for i, sup in enumerate(tloop.SUPPLIES):
        w[f"i(vdd_{sup})"] = np.full(t.size, -(i + 1) * 1e-4)
    # the first wave starts high when its first event is a fall: rstn
    w["v(rstn)"] = np.where(t < 37e-9 - 25e-12, vdd, w["v(rstn)"])
    return w


def test_measure_loop_known_answers():
    r = tloop.measure_loop(_record(), 1.8, 800e6, 0.33)
    assert r["t_close_s"] == pytest.approx(81e-9, abs=1e-12)
    assert r["f_open_hz"] == pytest.approx(800e6, rel=2e-4)
    assert r["first_pe_s"] == pytest.approx(1e-9, abs=1e-12)
    assert r["trace"][1][2] == pytest.approx(0.7e-9, abs=1e-12)
    # 5 ps of phase modulation at 50 MHz: 2 pi 800 MHz x 5 ps = 0.0251 rad,
    # 20 log10(beta/2) = -38.0 dBc; lock error 5 ps
    assert r["ref_spur_dbc"] == pytest.approx(-38.0, abs=0.3)
    assert r["lock_err_ps"] == pytest.approx(5.0, abs=0.3)
    assert r["static_offset_s"] == pytest.approx(0, abs=1e-13)
    assert r["settled_in_time"] and r["settled_at_us"] == pytest.approx(0.4, abs=0.021)
    assert r["up_width_s"] == pytest.approx(240e-12, abs=1e-12)
    assert r["dn_width_s"] == pytest.approx(230e-12, abs=1e-12)
    # supplies 0.1 to 0.6 mA at 1.8 V: 2.1 mA, 3.78 mW
    assert r["power_mw"] == pytest.approx(3.78, rel=1e-6)
    assert r["power_share_mw"]["div"] == pytest.approx(1.08, rel=1e-6)
    assert r["vctl_settled"] == pytest.approx(0.32)
    assert r["vctl_delta_mv"] == pytest.approx(-10.0)
    assert r["vctl_c1_settled"] == pytest.approx(0.33)
    assert r["div_release_to_fb_s"] == pytest.approx(
        1.05e-9 + 2 * T_REF + 3e-9 - 39.5e-9, abs=1e-12)


def test_measure_loop_swapped_ref_and_fb():
    r = tloop.measure_loop(_record(swap=True), 1.8, 800e6, 0.33)
    assert r["first_pe_s"] == pytest.approx(-1e-9, abs=1e-12)


def test_measure_loop_rejects_a_missing_column():
    w = _record()
    del w["v(xa.dn)"]
    with pytest.raises(MeasureError):
        tloop.measure_loop(w, 1.8, 800e6, 0.33)
