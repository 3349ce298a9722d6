"""Tests of hipq.fit: the fit file written and read back, the filter's fit
from its admittance, and the PFD's wide threshold."""
import math

import numpy as np
import pytest

from hipq import fit as ft


def sample_fit():
    f = ft.Fit(corner="tt", vdd=1.8)
    f.r_ohm, f.c1_f, f.c2_f = 29.5e3, 26e-12, 0.87e-12
    f.icp[2] = (28.6e-6, 28.4e-6)
    f.leak = {-0.8: 2.9e-7, 0.0: 0.0, 0.8: -2.8e-7}
    f.hold_leak = -5.5e-12
    f.pre_v = 0.797
    f.pre_r_ohm, f.pre_rz_ohm, f.pre_rl_ohm = 2.9e3, 0.61e3, 1.05e3
    f.pfd_reset_s, f.pfd_wide_s, f.pfd_stuck_s = 2.14e-10, 1.83e-10, 3.13e-9
    f.div_delay_s, f.bias_start_s, f.pre_tau_s = 2.35e-10, 1.07e-7, 1.75e-7
    f.ring[21] = {-0.8: 715.1e6, -0.4: 739.37e6, 0.0: 772.75e6, 0.4: 803.36e6, 0.8: 829.37e6}
    f.ring[0] = {-0.8: 280e6, 0.0: 300e6, 0.8: 320e6}
    return f


def test_round_trip(tmp_path):
    p = tmp_path / "fit.txt"
    ft.write_fit(sample_fit(), p, "a test")
    text = p.read_text()
    assert "corner tt\n" in text
    assert "icp 2 2.86e-05 2.84e-05" in text
    assert "ring 21 0.4 8.0336e+08" in text
    back = ft.read_fit(p)
    want = sample_fit()
    for name in ft.Fit.SCALARS + ft.Fit.OPTIONAL + ("vdd",):
        assert getattr(back, name) == pytest.approx(getattr(want, name), rel=1e-6), name
    assert back.icp == {2: pytest.approx((28.6e-6, 28.4e-6))}
    assert back.leak == pytest.approx(want.leak)
    for band in (21, 0):
        got, exp = back.table(band), want.table(band)
        assert [v for v, _ in got] == pytest.approx([v for v, _ in exp])
        assert [f for _, f in got] == pytest.approx([f for _, f in exp], rel=1e-6)
    # up and dn stay in their order
    assert back.icp[2][0] > back.icp[2][1]


def test_leak_lines_rise_in_vctl(tmp_path):
    p = tmp_path / "fit.txt"
    ft.write_fit(sample_fit(), p)
    vs = [float(ln.split()[1]) for ln in p.read_text().splitlines() if ln.startswith("leak ")]
    assert vs == sorted(vs) == [-0.8, 0.0, 0.8]


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("r_ohm 29500", "r_ohm 29.5k"),        # a suffix the model cannot read
    lambda t: t.replace("c1_f 2.6e-11", "c1_f"),               # no value
    lambda t: t + "r_ohm 30000\n",                             # given twice
    lambda t: t + "colour blue\n",                             # unknown key
    lambda t: t.replace("icp 2 2.86e-05 2.84e-05", "icp 2 2.86e-05"),
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("pfd_wide_s")),
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("corner")),
    lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("leak 0.8")),
    lambda t: t + "ring 21 0 7.7e8\n",                         # a point twice
    lambda t: t + "ring 5 0 7.7e8\n",                          # a band of one point
    lambda t: t.replace("ring 21 0.4 8.0336e+08", "ring 21 0.4 -8.0336e+08"),
    lambda t: t.replace("ring 21 0.4 8.0336e+08", "ring 21 0.4 nan"),
    lambda t: "",
    lambda t: t.replace("pre_rz_ohm 610", "pre_rz_ohm -610"),     # a tie resistance not positive
    lambda t: t + "pre_rl_ohm 900\n",                          # given twice
    lambda t: "\n".join(ln for ln in t.splitlines()
                        if not ln.startswith(("pre_r_ohm", "pre_rz_ohm"))),  # the ladder alone
])
def test_garbled_fit_fails(tmp_path, edit):
    p = tmp_path / "fit.txt"
    ft.write_fit(sample_fit(), p)
    p.write_text(edit(p.read_text()))
    with pytest.raises(ft.FitError):
        ft.read_fit(p)


def test_missing_fit_file_fails(tmp_path):
    with pytest.raises(ft.FitError):
        ft.read_fit(tmp_path / "none.txt")


def test_incomplete_fit_is_not_written(tmp_path):
    f = sample_fit()
    f.pfd_stuck_s = math.nan
    with pytest.raises(ft.FitError):
        ft.write_fit(f, tmp_path / "fit.txt")
    f = sample_fit()
    del f.icp[2]
    with pytest.raises(ft.FitError):
        ft.write_fit(f, tmp_path / "fit.txt")


# --- the filter ----------------------------------------------------------------

def admittance(r, c1, c2, f):
    s = 2j * np.pi * f
    return s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_fit_known_answer():
    f = np.logspace(3, 9, 61)
    r, c1, c2 = ft.fit_filter(f, admittance(29.5e3, 26e-12, 0.87e-12, f))
    assert r == pytest.approx(29.5e3, rel=1e-6)
    assert c1 == pytest.approx(26e-12, rel=1e-6)
    assert c2 == pytest.approx(0.87e-12, rel=1e-6)
    # another filter, with C2 a larger share: not the defaults coming back
    r, c1, c2 = ft.fit_filter(f, admittance(12e3, 10e-12, 2e-12, f))
    assert (r, c1, c2) == (pytest.approx(12e3, rel=1e-6), pytest.approx(10e-12, rel=1e-6),
                           pytest.approx(2e-12, rel=1e-6))


def test_filter_fit_rejects_what_it_cannot_model():
    f = np.logspace(3, 9, 61)
    y = admittance(29.5e3, 26e-12, 0.87e-12, f)
    y = y + 1 / 50e3          # a resistor across the port: no R, C1, C2 filter
    with pytest.raises(ft.FitError):
        ft.fit_filter(f, y)


# --- the PFD's wide threshold ------------------------------------------------------

def rows(threshold, offsets):
    return [{"off": o, "d": o, "wide": abs(o) > threshold} for o in offsets]


def test_wide_threshold_both_sides():
    grid = [1.5e-10 + 5e-11 * i for i in range(13)]
    r = rows(3.2e-10, [x for g in grid for x in (g, -g)])
    assert ft._threshold(r, 1) == (pytest.approx(3.0e-10), pytest.approx(3.5e-10))
    assert ft._threshold(r, -1) == (pytest.approx(3.0e-10), pytest.approx(3.5e-10))
    # unequal sides, read in both orders
    r = ([{"off": g, "d": g, "wide": g > 2.2e-10} for g in grid]
         + [{"off": -g, "d": -g, "wide": g > 4.2e-10} for g in grid])
    for rr in (r, r[::-1]):
        assert ft._threshold(rr, 1) == (pytest.approx(2.0e-10), pytest.approx(2.5e-10))
        assert ft._threshold(rr, -1) == (pytest.approx(4.0e-10), pytest.approx(4.5e-10))


def test_wide_threshold_never_changes_or_is_not_monotonic():
    grid = [1.5e-10 + 5e-11 * i for i in range(13)]
    with pytest.raises(ft.FitError):
        ft._threshold(rows(1e-9, grid), 1)                 # wide never high
    bad = rows(3.2e-10, grid)
    bad[1]["wide"] = True                                  # high below a low
    with pytest.raises(ft.FitError):
        ft._threshold(bad, 1)
    with pytest.raises(ft.FitError):
        ft._threshold(rows(3.2e-10, grid), -1)             # no cycle on that side


def test_wide_threshold_overlap_near_the_threshold():
    # one reading flips 20 ps early: the threshold is the overlap's middle
    grid = [1.5e-10 + 1e-11 * i for i in range(13)]
    r = rows(2.05e-10, grid)
    r[4]["wide"] = True                                    # 190 ps reads high
    lo, hi = ft._threshold(r, 1)
    assert (lo, hi) == (pytest.approx(1.9e-10), pytest.approx(2.0e-10))


# --- the pump deck's tie record ---------------------------------------------

def tie_waves(vdd=1.8, drop=None, seq=None, t_end=None):
    """A record of a tie sequence (the fit's by default) as the pump deck
    writes it: pre pins with 100 ps edges, vcp above vcn under 10."""
    from hipq import tie
    seq = tie.SEQUENCE if seq is None else seq
    t = np.arange(0.0, tie.T_END if t_end is None else t_end, 1e-9)
    p1 = np.zeros_like(t)
    p0 = np.zeros_like(t)
    level = np.zeros_like(t)
    bits = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}
    for pre, ts in seq:
        if pre == drop:
            continue
        m = t >= (ts + 1e-10 if ts > 0 else 0.0)
        p1[m], p0[m] = bits[pre][0] * vdd, bits[pre][1] * vdd
        if pre in tie.LEVEL:
            level[m] = tie.LEVEL[pre] * 0.4
    return {"time": t, "v(bvcp)": 0.9 + level, "v(bvcn)": 0.9 - level,
            "v(bzp)": 0.9 + level, "v(bzn)": 0.9 - level,
            "v(bpre0)": p0, "v(bpre1)": p1}


def test_pre_record_known_answer():
    from hipq import tie
    rec = ft.pre_record(tie_waves(), 1.8)
    got = [(a, b) for _, a, b in rec["changes"]]
    assert got == [("01", "11"), ("11", "10"), ("10", "01")]
    for (tc, _, _), (want, _, _) in zip(rec["changes"], tie.changes()):
        assert tc == pytest.approx(want, abs=2e-9)
    # vctl is vcp - vcn: +0.8 V under 10
    i = np.searchsorted(rec["t"], tie.T0 + 1.5 * tie.HOLD)
    assert rec["vctl"][i] == pytest.approx(0.8)
    assert rec["vc1"][i] == pytest.approx(0.8)


def test_pre_record_garbled_fails():
    w = tie_waves()
    del w["v(bzn)"]
    with pytest.raises(ft.FitError):
        ft.pre_record(w, 1.8)
    with pytest.raises(ft.FitError):
        ft.pre_record(tie_waves(drop="10"), 1.8)


def test_pre_record_of_the_sequencers_run():
    from hipq import tie
    w = tie_waves(seq=tie.CHECK_RUN, t_end=tie.RUN_END)
    rec = ft.pre_record(w, 1.8, tie.CHECK_RUN)
    assert [(a, b) for _, a, b in rec["changes"]] == [(a, b) for _, a, b in tie.changes(tie.CHECK_RUN)]
    for (tc, _, _), (want, _, _) in zip(rec["changes"], tie.changes(tie.CHECK_RUN)):
        assert tc == pytest.approx(want, abs=2e-9)
    # the ties open (00) leave vctl where it was: -0.8 V after 11
    i = np.searchsorted(rec["t"], 0.4e-6)
    assert rec["vctl"][i] == pytest.approx(-0.8)
    # read against the other sequence, or with a change missing, it fails
    with pytest.raises(ft.FitError):
        ft.pre_record(w, 1.8)
    with pytest.raises(ft.FitError):
        ft.pre_record(tie_waves(seq=tie.CHECK_RUN, t_end=tie.RUN_END, drop="00"), 1.8,
                      tie.CHECK_RUN)
