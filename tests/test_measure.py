"""Known-answer tests for hipq.measure."""
import math
import pathlib

import numpy as np
import pytest

from hipq import measure
from hipq.measure import (MeasureError, average_power, crossings, crossings_cubic,
                          detrend_edges, frequency, lock_error, read_wrdata,
                          ref_sidebands_dbc, ref_spur_dbc)

CASES = pathlib.Path(__file__).resolve().parent / "cases"
RC = CASES / "rc_step.txt"   # written by tests/cases/rc_step.cir


# --- read_wrdata -----------------------------------------------------------

def test_read_wrdata_ngspice_record():
    d = read_wrdata(RC)
    assert list(d) == ["time", "v(in)", "v(out)", "i(V1)", "v(vdd)", "i(V2)"]
    assert d["time"][0] == 0.0 and d["time"][-1] == pytest.approx(60e-9)
    assert np.all(d["v(vdd)"] == 1.8)
    assert np.all(d["i(V2)"] == pytest.approx(-1e-3))   # into V2's + terminal
    assert d["v(in)"].max() == pytest.approx(1.8)


def _write(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    return p


GOOD = " time v(a)\n 0 0\n 1e-9 1\n 2e-9 0\n"


@pytest.mark.parametrize("text", [
    "",                                         # empty
    " v(a) time\n 0 0\n 1e-9 1\n",              # time not first
    " time v(a)\n 0 0\n",                       # one row only
    " time v(a)\n 0 0\n 1e-9 1 2\n",            # extra column
    " time v(a)\n 0 0\n 1e-9\n",                # missing column
    " time v(a)\n 0 0\n 1e-9 x\n",              # not a number
    " time v(a)\n 0 0\n 1e-9 nan\n",            # NaN
    " time v(a)\n 0 0\n 1e-9 1\n 1e-9 2\n",     # time repeats
    " time v(a)\n 0 0\n 2e-9 1\n 1e-9 2\n",     # time goes back
    " time v(a) v(a)\n 0 0 0\n 1e-9 1 1\n",     # name twice
    GOOD + " time v(a)\n 0 0\n 1e-9 1\n",       # a second appended block
])
def test_read_wrdata_rejects(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(_write(tmp_path, text))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "none.txt")


def test_read_wrdata_small(tmp_path):
    d = read_wrdata(_write(tmp_path, GOOD))
    assert d["v(a)"].tolist() == [0.0, 1.0, 0.0]


# --- crossings, frequency --------------------------------------------------

def test_crossings_ngspice_pulse():
    d = read_wrdata(RC)
    # pulse 1 ns delay, 0.1 ns edges, 4 ns high, 10 ns period: mid-level at
    # 1.05 ns + k 10 ns going up, 5.15 ns + k 10 ns going down
    r = crossings(d["time"], d["v(in)"], 0.9, "rise")
    f = crossings(d["time"], d["v(in)"], 0.9, "fall")
    k = np.arange(6)
    assert r == pytest.approx(1.05e-9 + 10e-9 * k, abs=1e-13)
    assert f == pytest.approx(5.15e-9 + 10e-9 * k, abs=1e-13)


def test_crossings_interpolates_and_orders_edges():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 1.0])
    assert crossings(t, v, 0.5, "rise").tolist() == [0.25, 3.5]
    assert crossings(t, v, 0.5, "fall").tolist() == [2.75]
    # touching the level from below: a rise then a fall, never a lone edge
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert crossings(t, v, 1.0, "rise").tolist() == [1.0, 3.0]
    assert crossings(t, v, 1.0, "fall").tolist() == [1.0, 3.0]


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),            # bad edge name
    ([0, 1, 2], [0, 1], 0.5, "rise"),             # lengths differ
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),     # NaN
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),          # time goes back
    ([0, 1, 2], [0, 1, 0], np.nan, "rise"),       # level NaN
])
def test_crossings_rejects(args):
    with pytest.raises(MeasureError):
        crossings(*args)


def test_crossings_cubic_refines_a_coarsely_sampled_edge():
    # a tanh edge of 40 ps time constant centred at 1.0 ns, sampled every
    # 12.5 ps from a phase off the grid, read at a third of the swing (off
    # its inflection): the straight line misses the time by 0.32 ps, the
    # cubic by 0.034 ps
    t = np.arange(0, 2e-9, 12.5e-12) + 3.1e-12
    v = 0.9 + 0.9 * np.tanh((t - 1.0e-9) / 40e-12)
    exact = 1.0e-9 + 40e-12 * math.atanh((0.6 - 0.9) / 0.9)
    lin = crossings(t, v, 0.6, "rise")[0]
    cub = crossings_cubic(t, v, 0.6, "rise")[0]
    assert abs(lin - exact) > 5 * abs(cub - exact)
    assert cub == pytest.approx(exact, abs=5e-14)
    fall = crossings_cubic(t, 1.8 - v, 1.2, "fall")
    assert fall == pytest.approx([exact], abs=5e-14)


def test_crossings_cubic_agrees_on_a_ramp_and_keeps_the_ends_linear():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    v = np.array([0.0, 0.5, 1.0, 1.5, 2.0, 2.5])
    assert crossings_cubic(t, v, 1.25, "rise") == pytest.approx([2.5])
    # no sample before the first interval or after the last: the line's time
    v = np.array([0.0, 4.0, 5.0, 5.0, 5.0, 0.0])
    assert crossings_cubic(t, v, 1.0, "rise").tolist() == [0.25]
    assert crossings_cubic(t, v, 1.0, "fall").tolist() == [4.8]


@pytest.mark.parametrize("args", [
    ([0, 1, 2, 3], [0, 1, 0, 1], 0.5, "up"),
    ([0, 1, 2, 3], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2, 3], [0, np.nan, 0, 1], 0.5, "rise"),
    ([0, 2, 1, 3], [0, 1, 0, 1], 0.5, "rise"),
])
def test_crossings_cubic_rejects(args):
    with pytest.raises(MeasureError):
        crossings_cubic(*args)


def test_frequency_ngspice_pulse():
    d = read_wrdata(RC)
    assert frequency(d["time"], d["v(in)"], 0.9) == pytest.approx(100e6, rel=1e-5)
    # five rising edges in [0, 45 ns]: min_cycles 4 passes, 5 fails
    assert frequency(d["time"], d["v(in)"], 0.9, t_stop=45e-9) == \
        pytest.approx(100e6, rel=1e-5)
    with pytest.raises(MeasureError):
        frequency(d["time"], d["v(in)"], 0.9, t_stop=45e-9, min_cycles=5)
    with pytest.raises(MeasureError):
        frequency(d["time"], d["v(in)"], 0.9, t_start=20e-9)


def test_frequency_window():
    # 1 GHz for 10 ns, then 500 MHz: the window picks either
    t = np.linspace(0, 30e-9, 30001)
    ph = np.where(t < 10e-9, 1e9 * t, 10 + 0.5e9 * (t - 10e-9))
    v = np.sin(2 * np.pi * ph)
    assert frequency(t, v, 0.0, t_stop=9.9e-9) == pytest.approx(1e9, rel=1e-4)
    assert frequency(t, v, 0.0, t_start=10.5e-9) == pytest.approx(0.5e9, rel=1e-4)


# --- lock_error ------------------------------------------------------------

F_OUT, F_REF = 600e6, 50e6          # N = 12
T_END = 2e-6


def _clock(f, t0=0.3e-9, t_end=T_END):
    return t0 + np.arange(int((t_end - t0) * f) + 1) / f


def test_lock_error_ideal():
    assert lock_error(_clock(F_OUT), F_OUT, T_END) < 1e-15


def test_lock_error_frequency_off():
    # 0.1 % fast: a linear drift across 240 edges, half its span each side
    e = _clock(F_OUT * 1.001)
    w = e[e >= T_END - 20 / F_REF]
    span = (w.size - 1) * (1 / F_OUT - 1 / (F_OUT * 1.001))
    assert lock_error(e, F_OUT, T_END) == pytest.approx(span / 2, rel=1e-6)


@pytest.mark.parametrize("late, early", [(3e-12, 5e-12), (5e-12, 3e-12)])
def test_lock_error_picks_the_worst_edge(late, early):
    e = _clock(F_OUT)
    e[-50] += late
    e[-100] -= early
    n = np.count_nonzero(e >= T_END - 20 / F_REF)
    mean = (late - early) / n
    worst = max(late - mean, early + mean)
    assert lock_error(e, F_OUT, T_END) == pytest.approx(worst, rel=1e-6)


def test_lock_error_rejects():
    with pytest.raises(MeasureError):          # half the count
        lock_error(_clock(F_OUT / 2), F_OUT, T_END)
    with pytest.raises(MeasureError):          # twice the count
        lock_error(_clock(F_OUT * 2), F_OUT, T_END)
    with pytest.raises(MeasureError):          # record ends early
        lock_error(_clock(F_OUT, t_end=1.8e-6), F_OUT, T_END)
    with pytest.raises(MeasureError):          # NaN
        lock_error(np.append(_clock(F_OUT), np.nan), F_OUT, T_END)
    with pytest.raises(MeasureError):          # unsorted
        lock_error(_clock(F_OUT)[::-1], F_OUT, T_END)


# --- ref_spur_dbc ----------------------------------------------------------

def _pm_edges(beta, f=F_OUT, fm=F_REF, duty=0.5, t_end=T_END):
    """Rise and fall times of a square wave whose phase is
    2 pi f t + beta sin(2 pi fm t), solved to machine precision."""
    def solve(target):
        t = target / f
        for _ in range(50):
            t = (target - beta * np.sin(2 * np.pi * fm * t) / (2 * np.pi)) / f
        return t
    k = np.arange(int(t_end * f) + 2)
    return solve(k + 0.1), solve(k + 0.1 + duty)


def test_ref_spur_ideal_square():
    r, f = _pm_edges(0.0)
    assert ref_spur_dbc(r, f, F_OUT, F_REF, T_END) < -100


@pytest.mark.parametrize("beta, dbc", [(0.01, -46.02), (0.001, -66.02)])
def test_ref_spur_phase_modulation(beta, dbc):
    r, f = _pm_edges(beta)
    assert ref_spur_dbc(r, f, F_OUT, F_REF, T_END) == pytest.approx(dbc, abs=0.2)
    lo, hi = ref_sidebands_dbc(r, f, F_OUT, F_REF, T_END)
    assert lo == pytest.approx(hi, abs=0.05)


def _ssb_edges(sign):
    """A one-third-duty clock with a tone eps at f +- fm added before the
    slicer: amplitude and phase modulation together leave one sideband
    well above the other."""
    t = np.arange(0, T_END + 2e-9, 1 / (F_OUT * 400))
    x = np.cos(2 * np.pi * F_OUT * t) + 0.02 * np.cos(
        2 * np.pi * (F_OUT + sign * F_REF) * t) - 0.5
    return crossings(t, x, 0.0, "rise"), crossings(t, x, 0.0, "fall")


def test_ref_spur_picks_the_larger_sideband():
    lo_u, hi_u = ref_sidebands_dbc(*_ssb_edges(+1), F_OUT, F_REF, T_END)
    lo_l, hi_l = ref_sidebands_dbc(*_ssb_edges(-1), F_OUT, F_REF, T_END)
    assert hi_u > lo_u + 5 and lo_l > hi_l + 5
    assert hi_u == pytest.approx(lo_l, abs=0.1)
    assert ref_spur_dbc(*_ssb_edges(+1), F_OUT, F_REF, T_END) == hi_u
    assert ref_spur_dbc(*_ssb_edges(-1), F_OUT, F_REF, T_END) == lo_l


def test_ref_spur_rejects():
    for f in (F_OUT / 2, F_OUT * 2):           # carrier elsewhere
        r, fl = _pm_edges(0.0, f=f)
        with pytest.raises(MeasureError):
            ref_spur_dbc(r, fl, F_OUT, F_REF, T_END)
    r, f = _pm_edges(0.0)
    with pytest.raises(MeasureError):          # two rises in a row
        ref_spur_dbc(r, np.delete(f, -20), F_OUT, F_REF, T_END)
    with pytest.raises(MeasureError):          # a rise and a fall at once
        ref_spur_dbc(r, r, F_OUT, F_REF, T_END)
    with pytest.raises(MeasureError):          # 1 fs pulses: no carrier
        ref_spur_dbc(r, r + 1e-15, F_OUT, F_REF, T_END)
    with pytest.raises(MeasureError):          # nothing in the window
        ref_spur_dbc(r[r < 1e-6], f[f < 1e-6], F_OUT, F_REF, T_END)
    with pytest.raises(MeasureError):
        ref_spur_dbc(r, np.append(f, np.nan), F_OUT, F_REF, T_END)


# --- the slow phase trend, over ten reference cycles at 800 MHz -------------

F_TEN, T_TEN = 800e6, 400e-9            # the split loop's ten cycles end here


def _ten_edges(ramp=0.0, beta=0.0, phase=0.0):
    """Rises and falls of an 800 MHz square wave over [0, T_TEN + 2 ns]
    whose edges move by a ramp of `ramp` s over the last ten reference
    cycles (a frequency offset) and by a 50 MHz phase modulation of beta
    rad starting at `phase` rad."""
    def dev(t):
        return (ramp * (t - (T_TEN - 10 / F_REF)) * F_REF / 10
                + beta * np.sin(2 * np.pi * F_REF * t + phase) / (2 * np.pi * F_TEN))
    k = np.arange(int(T_TEN * F_TEN) + 2)
    r, f = 0.1e-9 + k / F_TEN, 0.1e-9 + (k + 0.5) / F_TEN
    return r + dev(r), f + dev(f)


@pytest.mark.parametrize("ramp, raw", [(20e-12, -55.9), (40e-12, -49.9), (60e-12, -46.3)])
def test_ramp_reads_no_spur(ramp, raw, monkeypatch):
    r, f = _ten_edges(ramp)
    assert ref_spur_dbc(r, f, F_TEN, F_REF, T_TEN, 10) < -100
    # without the detrend the ramp leaks into the sidebands
    monkeypatch.setattr(measure, "DETREND_ORDER", 0)
    assert ref_spur_dbc(r, f, F_TEN, F_REF, T_TEN, 10) == pytest.approx(raw, abs=0.1)


@pytest.mark.parametrize("ramp", [0.0, 60e-12, -60e-12])
@pytest.mark.parametrize("beta", [0.01, 0.002])
@pytest.mark.parametrize("phase", [0.0, np.pi / 2, 2.0])
def test_planted_modulation_survives_the_detrend(ramp, beta, phase):
    r, f = _ten_edges(ramp, beta, phase)
    want = 20 * math.log10(beta / 2)
    assert ref_spur_dbc(r, f, F_TEN, F_REF, T_TEN, 10) == pytest.approx(want, abs=0.5)
    lo, hi = ref_sidebands_dbc(r, f, F_TEN, F_REF, T_TEN, 10)
    assert lo == pytest.approx(want, abs=0.5) and hi == pytest.approx(want, abs=0.5)
    # twice the modulation reads 6 dB more
    r2, f2 = _ten_edges(ramp, 2 * beta, phase)
    assert (ref_spur_dbc(r2, f2, F_TEN, F_REF, T_TEN, 10)
            - ref_spur_dbc(r, f, F_TEN, F_REF, T_TEN, 10)) == pytest.approx(6.02, abs=0.3)


def test_detrend_removes_a_cubic_and_keeps_the_fall_s_place():
    r, f = _ten_edges()
    t0 = T_TEN - 10 / F_REF
    bend = lambda t: 30e-12 * ((t - t0) / 200e-9) ** 3 - 10e-12 * (t - t0) / 200e-9  # noqa: E731
    rd, fd = detrend_edges(r + bend(r), f + bend(f), F_TEN, t0, T_TEN)
    near = (r >= t0 - 2 / F_TEN) & (r < T_TEN + 2 / F_TEN)
    near_f = (f >= t0 - 2 / F_TEN) & (f < T_TEN + 2 / F_TEN)
    # back on the grid up to one shift of every edge (the bend at the first
    # rise), within 2 fs: the trend is read at the moved edge, not the ideal one
    dr, df = rd - r[near], fd - f[near_f]
    assert abs(dr[0]) < 0.1e-12
    assert np.max(np.abs(dr - dr[0])) < 2e-15 and np.max(np.abs(df - dr[0])) < 2e-15
    # a quadratic leaves the cubic's part in
    rq, _ = detrend_edges(r + bend(r), f + bend(f), F_TEN, t0, T_TEN, 2)
    assert np.ptp(rq - r[near]) > 1e-12


def test_detrend_rejects_garbled_or_short_records():
    r, f = _ten_edges(40e-12)
    t0 = T_TEN - 10 / F_REF
    bad = [
        (r[r < T_TEN - 20e-9], f[f < T_TEN - 20e-9]),        # ends before the window
        (r[r > t0 + 5e-9], f[f > t0 + 5e-9]),                # starts after it
        (np.delete(r, 250), np.delete(f, 250)),              # a missed cycle
        (np.sort(np.append(r, r[250] + 0.3e-9)), f),         # a doubled rise
        (np.append(r, np.nan), f),
        (r[::-1], f),
        (r[:3], f[:3]),
    ]
    for rr, ff in bad:
        with pytest.raises(MeasureError):
            ref_spur_dbc(rr, ff, F_TEN, F_REF, T_TEN, 10)
    # a clock 0.5 % off f_out slips a grid period within the window
    k = np.arange(int(T_TEN * F_TEN * 1.01))
    r1 = 0.1e-9 + k / (F_TEN * 1.005)
    with pytest.raises(MeasureError):
        ref_spur_dbc(r1, r1 + 0.5 / F_TEN, F_TEN, F_REF, T_TEN, 10)
    for order in (-1, 1.5, 6):
        with pytest.raises(MeasureError):
            detrend_edges(r, f, F_TEN, t0, T_TEN, order)
    with pytest.raises(MeasureError):
        detrend_edges(r, f, F_TEN, T_TEN, t0)


# --- average_power ---------------------------------------------------------

def test_average_power_ngspice_resistor():
    d = read_wrdata(RC)
    # 1.8 V across 1.8 kOhm; ngspice gives i(V2) = -1 mA (into the + end)
    assert average_power(d["time"], d["v(vdd)"], -d["i(V2)"], 0, 60e-9) == \
        pytest.approx(1.8e-3, rel=1e-9)
    assert average_power(d["time"], 1.8, -d["i(V2)"], 12.3e-9, 17.1e-9) == \
        pytest.approx(1.8e-3, rel=1e-9)
    with pytest.raises(MeasureError):      # the sign ngspice reports
        average_power(d["time"], d["v(vdd)"], d["i(V2)"], 0, 60e-9)


def test_average_power_ngspice_rc():
    # C V^2 f for a pulse charging 1 pF to (1 - e^-4) of 1.8 V at 100 MHz
    d = read_wrdata(RC)
    p = average_power(d["time"], d["v(in)"], -d["i(V1)"], 10e-9, 60e-9)
    assert p == pytest.approx(1e-12 * 1.8 ** 2 * 100e6 * (1 - math.exp(-4)),
                              rel=0.05)


def test_average_power_window_and_input():
    t = np.array([0.0, 1.0, 2.0])
    i = np.array([0.0, 2.0, 0.0])
    assert average_power(t, 1.0, i, 0.0, 2.0) == pytest.approx(1.0)
    assert average_power(t, 1.0, i, 0.5, 1.5) == pytest.approx(1.5)
    t = np.linspace(0, 1e-6, 1001)        # a pure AC current draws nothing
    assert abs(average_power(t, 1.8, np.sin(2e7 * np.pi * t), 0, 1e-6)) < 1e-12
    for args in [(0.0, 3.0), (1.0, 1.0), (-1.0, 1.0)]:
        with pytest.raises(MeasureError):
            average_power([0.0, 1.0, 2.0], 1.0, [1.0, 1.0, 1.0], *args)
    with pytest.raises(MeasureError):
        average_power([0.0, 1.0, 2.0], 1.0, [1.0, np.nan, 1.0], 0, 2)
    with pytest.raises(MeasureError):
        average_power([0.0, 1.0, 2.0], [1.0, 1.0], [1.0, 1.0, 1.0], 0, 2)


# --- time_average --------------------------------------------------------------

def test_time_average_weights_time_not_samples():
    from hipq.measure import time_average
    # 1 V for 9 ns on one sample step, 0 V for 1 ns on a hundred steps:
    # the time average is 0.9 V, a sample mean would be near 0.02 V
    t = np.r_[0.0, 9e-9 - 1e-15, np.linspace(9e-9, 10e-9, 100)]
    v = np.r_[1.0, 1.0, np.zeros(100)]
    assert time_average(t, v, 0, 10e-9) == pytest.approx(0.9, abs=1e-5)
    # a window inside the record, interpolated at its ends
    t2 = np.linspace(0, 10e-9, 11)
    assert time_average(t2, t2 * 1e9, 2.5e-9, 7.5e-9) == pytest.approx(5.0)
    assert time_average(t2, -t2 * 1e9, 2.5e-9, 7.5e-9) == pytest.approx(-5.0)


@pytest.mark.parametrize("t0,t1", [(-1e-9, 5e-9), (5e-9, 11e-9), (5e-9, 5e-9)])
def test_time_average_rejects_window(t0, t1):
    from hipq.measure import time_average
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        time_average(t, np.zeros(11), t0, t1)


def test_time_average_rejects_garbled():
    from hipq.measure import time_average
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        time_average(t, np.r_[np.zeros(10), np.nan], 0, 10e-9)
    with pytest.raises(MeasureError):
        time_average(t[::-1], np.zeros(11), 0, 10e-9)
