"""Tests of hipq.tie: the ties' two-node response, the fit of their
resistances and of a step's two time constants, the sequences and their
count windows, the counts a window reads, and the row tie_agreement's case
on a recorded transistor run."""
import math
from pathlib import Path

import numpy as np
import pytest

from hipq import tie

R, C1, C2 = 33.9e3, 29.2e-12, 0.98e-12
PRE_V = 0.757


def sequence_record(rt, rz, rl, dt=1e-9):
    """The tie sequence run through the two-node equations: (t, vctl, vc1)."""
    t = np.arange(0.0, tie.T_END, dt)
    x = np.zeros((2, t.size))
    state = np.zeros(2)
    seq = tie.SEQUENCE
    for k, (pre, ts) in enumerate(seq):
        te = seq[k + 1][1] if k + 1 < len(seq) else t[-1] + dt
        m = (t >= ts) & (t < te)
        level = tie.LEVEL[pre] * PRE_V
        rr = rl if level != 0 else 0.0
        x[:, m] = tie.response(t[m] - ts, state, level, R, C1, C2, rt, rz, rr)
        state = tie.response([te - ts], state, level, R, C1, C2, rt, rz, rr)[:, 0]
    return t, x[0], x[1]


def test_single_pole_known_answer():
    # C1 through R_z alone, R so large that C2 hangs apart: tau = R_z C1,
    # and C2 through R alone, R C2
    taus = tie.time_constants(1e15, 30e-12, 1e-12, math.inf, 1e3, 0.0)
    assert taus == pytest.approx((30e-9, 1000.0), rel=1e-5)


def test_time_constants_are_the_quadratics_roots():
    rz = 700.0
    gx, gz = 1 / R, 1 / rz
    tr = -(gx / C2 + (gz + gx) / C1)
    det = gx * gz / (C1 * C2)
    roots = sorted(-2 / (tr + s * math.sqrt(tr * tr - 4 * det)) for s in (1, -1))
    assert tie.time_constants(R, C1, C2, math.inf, rz, 0.0) == pytest.approx(roots, rel=1e-9)


def test_the_ladder_slows_the_outer_ties_only():
    mid = tie.time_constants(R, C1, C2, 3e3, 600.0, 0.0)
    outer = tie.time_constants(R, C1, C2, 3e3, 600.0, 1.1e3)
    assert outer[1] > 2 * mid[1]


def test_fit_recovers_known_resistances():
    t, v, c = sequence_record(3e3, 600.0, 1.1e3)
    q = tie.fit_ties(t, v, c, R, C1, C2, PRE_V)
    assert q["rt"] == pytest.approx(3e3, rel=0.01)
    assert q["rz"] == pytest.approx(600.0, rel=0.01)
    assert q["rl"] == pytest.approx(1.1e3, rel=0.01)
    assert q["misfit_max"] < 1e-4


def test_fit_tells_the_two_tie_resistances_apart():
    # the same sum, the other way round: a swap must show
    t, v, c = sequence_record(600.0, 3e3, 1.1e3)
    q = tie.fit_ties(t, v, c, R, C1, C2, PRE_V)
    assert q["rt"] == pytest.approx(600.0, rel=0.01)
    assert q["rz"] == pytest.approx(3e3, rel=0.01)


def test_fit_rejects_garbled_or_short_records():
    t, v, c = sequence_record(3e3, 600.0, 1.1e3)
    bad = v.copy()
    bad[500] = math.nan
    with pytest.raises(tie.TieError):
        tie.fit_ties(t, bad, c, R, C1, C2, PRE_V)
    with pytest.raises(tie.TieError):
        tie.fit_ties(t[:3000], v[:3000], c[:3000], R, C1, C2, PRE_V)
    with pytest.raises(tie.TieError):
        tie.fit_ties(t[::-1], v, c, R, C1, C2, PRE_V)
    with pytest.raises(tie.TieError):
        tie.fit_ties(t, v, c[:-1], R, C1, C2, PRE_V)
    with pytest.raises(tie.TieError):
        tie.fit_ties(t, v, c, R, C1, C2, -PRE_V)


def two_pole_record(t1, t2, a1, a2, vf=0.4, t_change=0.5e-6):
    t = np.arange(0.0, 2.0e-6, 0.5e-9)
    s = np.clip(t - t_change, 0, None)
    v = vf + a1 * np.exp(-s / t1) + a2 * np.exp(-s / t2)
    return t, v, t_change


@pytest.mark.parametrize("a1, a2", [(-0.6, -0.9), (0.9, 0.3), (-1.2, 0.2)])
def test_two_pole_known_answer(a1, a2):
    t, v, tc = two_pole_record(8e-9, 60e-9, a1, a2)
    fast, slow, vf, misfit = tie.two_pole(t, v, tc)
    assert fast == pytest.approx(8e-9, rel=0.01)
    assert slow == pytest.approx(60e-9, rel=0.01)
    assert vf == pytest.approx(0.4, abs=1e-4)
    assert misfit < 1e-4


def test_two_pole_order_does_not_follow_the_amplitudes():
    t, v, tc = two_pole_record(60e-9, 8e-9, -0.6, -0.9)
    fast, slow, _, _ = tie.two_pole(t, v, tc)
    assert (fast, slow) == pytest.approx((8e-9, 60e-9), rel=0.01)


def test_two_pole_rejects_one_pole_and_no_step():
    t, v, tc = two_pole_record(30e-9, 30e-9, -0.5, -0.5)
    with pytest.raises(tie.TieError):
        tie.two_pole(t, v, tc)
    with pytest.raises(tie.TieError):
        tie.two_pole(t, np.full_like(t, 0.3), tc)
    with pytest.raises(tie.TieError):
        tie.two_pole(t, v, 1.9e-6)


def ring(v):
    return 800e6 * (1 + 0.1 * v)


def test_window_count_known_answer():
    t = np.arange(0.0, 3e-6, 1e-9)
    assert tie.window_count(t, np.zeros_like(t), 0.1e-6, ring, 16) == pytest.approx(64.0, rel=1e-9)
    assert tie.window_count(t, np.full_like(t, 0.5), 0.1e-6, ring, 16) == pytest.approx(67.2, rel=1e-9)
    # a step half way through the window counts half of its excess
    v = np.where(t < 0.1e-6 + 0.64e-6 + 0.64e-6, 0.0, 0.5)
    assert tie.window_count(t, v, 0.1e-6, ring, 16) == pytest.approx(65.6, abs=2e-3)


def test_window_count_needs_the_whole_window():
    t = np.arange(0.0, 1.5e-6, 1e-9)
    with pytest.raises(tie.TieError):
        tie.window_count(t, np.zeros_like(t), 0.1e-6, ring, 16)


def test_count_errors_sign_both_orders():
    t = np.arange(0.0, tie.T_END, 1e-9)
    low, high = np.zeros_like(t), np.full_like(t, 0.01)
    wins = [(0.1e-6, "01", "11", "check", 0.74e-6, 2.02e-6)]
    d1 = tie.count_errors((t, high), (t, low), ring, 16, wins)[0][-1]
    d2 = tie.count_errors((t, low), (t, high), ring, 16, wins)[0][-1]
    assert d1 == pytest.approx(0.064, rel=1e-6)
    assert d2 == pytest.approx(-0.064, rel=1e-6)
    # a close window is half as long: half the count
    wins = [(0.1e-6, "01", "11", "close", 0.26e-6, 0.9e-6)]
    assert tie.count_errors((t, high), (t, low), ring, 16, wins)[0][-1] == \
        pytest.approx(0.032, rel=1e-6)
    with pytest.raises(tie.TieError):
        tie.count_errors((t, high), (t, low), ring, 16, [])


def test_windows_of_the_sequencers_run():
    wins = tie.windows(tie.CHECK_RUN, tie.RUN_END)
    got = [(a, b, name) for _, a, b, name, _, _ in wins]
    assert got == [("00", "01", "close"),
                   ("01", "11", "close"), ("01", "11", "check"),
                   ("11", "10", "close"), ("11", "10", "check"),
                   ("10", "11", "close"), ("10", "11", "check"),
                   ("11", "10", "close"), ("11", "10", "check"),
                   ("10", "01", "close")]
    for tc, _, _, name, lo, hi in wins:
        wait, span = (0.16e-6, 0.64e-6) if name == "close" else (0.64e-6, 1.28e-6)
        assert (lo - tc, hi - lo) == pytest.approx((wait, span), abs=1e-12)
    # the close's 01 lasts 8 cycles; its window runs on the open ties after it
    tc = tie.CHECK_RUN[-2][1]
    assert tie.CHECK_RUN[-2][0] == "01" and tie.CHECK_RUN[-1] == ("00", pytest.approx(tc + 0.16e-6))
    assert wins[-1][4:] == pytest.approx((tc + 0.16e-6, tc + 0.8e-6))
    assert tie.RUN_END >= wins[-1][5]
    # the check's ties last T_PRESET + W_LAST + the handshake: 101 cycles
    holds = [b[1] - a[1] for a, b in zip(tie.CHECK_RUN[3:], tie.CHECK_RUN[4:7])]
    assert holds == pytest.approx([101 * 20e-9] * 3)
    assert tie.seq_arg(tie.CHECK_RUN).startswith("00@200.000,01@500.000,11@1500.000,10@3520.000,")


def test_windows_of_the_fits_sequence():
    got = [(a, b, name) for _, a, b, name, _, _ in tie.windows()]
    assert got == [("01", "11", "close"), ("01", "11", "check"), ("11", "10", "close"),
                   ("11", "10", "check"), ("10", "01", "close"), ("10", "01", "check")]


@pytest.mark.parametrize("rows", [
    [(0, "01", "11", "close", 0, 0, 0.12), (1, "11", "10", "check", 0, 0, -0.31)],
    [(1, "11", "10", "check", 0, 0, -0.31), (0, "01", "11", "close", 0, 0, 0.12)],
])
def test_worst_takes_the_largest_magnitude_in_either_order(rows):
    assert tie.worst(rows)[-1] == -0.31


def test_worst_of_nothing_fails():
    with pytest.raises(tie.TieError):
        tie.worst([])


def test_run_sequence_known_answers():
    t = np.arange(0.0, 3e-6, 1e-9)
    seq = (("11", 0.0), ("00", 1e-6), ("10", 2e-6))
    # single pole: e^-1 of the step left after tau, both nodes
    x = tie.run_sequence(t, seq, (0.0, 0.0), PRE_V, R, C1, C2, 100e-9)
    assert x[0][100] == pytest.approx(-PRE_V * (1 - math.exp(-1)), rel=1e-9)
    assert x[1][100] == pytest.approx(x[0][100])
    # the open ties hold the filter's charge and join C1 and C2 through R
    y0 = (0.3, -0.1)
    x = tie.run_sequence(t, (("00", 0.0),), y0, PRE_V, R, C1, C2, (3e3, 600.0, 1.1e3))
    q = (C1 * x[1] + C2 * x[0]) / (C1 + C2)
    assert np.max(np.abs(q - (C1 * -0.1 + C2 * 0.3) / (C1 + C2))) < 1e-12
    assert x[0][-1] == pytest.approx(x[1][-1], abs=1e-9)
    # the two-node tie: as response() from each segment's start
    x = tie.run_sequence(t, seq, (0.0, 0.0), PRE_V, R, C1, C2, (3e3, 600.0, 1.1e3))
    want = tie.response(t[:1000], (0.0, 0.0), -PRE_V, R, C1, C2, 3e3, 600.0, 1.1e3)
    assert np.max(np.abs(x[:, :1000] - want)) < 1e-12
    assert x[0][-1] == pytest.approx(PRE_V, abs=1e-6)


def test_vctl_errors_sign():
    t = np.arange(0.0, tie.T_END, 1e-9)
    low, high = np.zeros_like(t), np.full_like(t, 0.002)
    rows = tie.vctl_errors((t, high), (t, low), tie.SEQUENCE)
    assert [r[-1] for r in rows] == pytest.approx([0.002] * 3)
    rows = tie.vctl_errors((t, low), (t, high), tie.SEQUENCE)
    assert [r[-1] for r in rows] == pytest.approx([-0.002] * 3)
    with pytest.raises(tie.TieError):
        tie.vctl_errors((t[:1000], low[:1000]), (t, high), tie.SEQUENCE)


def test_step_figures_known_answer_and_unsettled_tie():
    t, v, _ = sequence_record(3e3, 600.0, 1.1e3)
    tc, nxt = tie.T0 + tie.HOLD, tie.T0 + 2 * tie.HOLD
    st = tie.step_figures(t, v, tc, nxt)
    assert st["from"] == pytest.approx(-PRE_V, abs=1e-4)
    assert st["final"] == pytest.approx(PRE_V, abs=1e-6)
    assert 0 < st["t1pct"] < st["t01pct"] < 1e-6
    assert st["err016"] < 0          # still below its level, rising
    # a tie far too slow for its hold is refused
    t, v, _ = sequence_record(3e3, 200e3, 1.1e3)
    with pytest.raises(tie.TieError):
        tie.step_figures(t, v, tc, nxt)


def test_read_trace(tmp_path):
    p = tmp_path / "tie.txt"
    p.write_text("".join(f"{5e-9 * k:.6e} {0.001 * k:.7e}\n" for k in range(200)))
    t, v = tie.read_trace(p)
    assert t.size == 200 and v[-1] == pytest.approx(0.199)


@pytest.mark.parametrize("text", [
    "",
    "".join(f"{5e-9 * k:.6e} {0.001 * k:.7e}\n" for k in range(50)),
    "".join(f"{5e-9 * k:.6e} {0.001 * k:.7e} 1\n" for k in range(200)),
    "".join(f"{5e-9 * k:.6e} x\n" for k in range(200)),
    "".join(f"{5e-9 * (k % 100):.6e} 0.1\n" for k in range(200)),
    "".join(f"{5e-9 * k:.6e} nan\n" for k in range(200)),
])
def test_garbled_trace_fails(tmp_path, text):
    p = tmp_path / "tie.txt"
    p.write_text(text)
    with pytest.raises(tie.TieError):
        tie.read_trace(p)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(tie.TieError):
        tie.read_trace(tmp_path / "none.txt")


# --- the row's case: a transistor record of the sequencer's run --------------
# tests/cases/tie/: the tie deck's record of hipq.tie.CHECK_RUN from a model
# bench run at tt, and that run's fit (scripts/tie_case.py; each file's
# first line names the run).

CASE = Path(__file__).resolve().parent / "cases" / "tie"
LIMIT = 0.3     # the row tie_agreement's largest count error
T2_TAU = 231.6e-9


def case_fit():
    from hipq import fit as ft
    fit = ft.read_fit(CASE / "fit.txt")
    assert len(fit.ring) == 1
    return fit


def count_error(record, ties):
    """The row's figure for the model's equations with `ties` against a
    transistor record (t, vctl) of the sequencer's run."""
    from hipq import loopgain as lg
    fit = case_fit()
    table = fit.table(next(iter(fit.ring)))
    rows = tie.equations_errors(record, lambda v: lg.freq_at(table, v, extrapolate=True),
                                fit.pre_v, fit.r_ohm, fit.c1_f, fit.c2_f, ties)
    return abs(tie.worst(rows)[-1])


def test_single_pole_tie_fails_the_row_on_the_recorded_run():
    assert count_error(tie.read_trace(CASE / "record.txt"), T2_TAU) > LIMIT


def test_two_node_tie_fitted_on_the_fits_record_passes_on_it():
    fit = case_fit()
    ties = (fit.pre_r_ohm, fit.pre_rz_ohm, fit.pre_rl_ohm)
    assert count_error(tie.read_trace(CASE / "record.txt"), ties) < LIMIT


def test_short_record_fails():
    t, v = tie.read_trace(CASE / "record.txt")
    m = t < tie.RUN_END - 1e-6
    with pytest.raises(tie.TieError):
        count_error((t[m], v[m]), T2_TAU)


@pytest.mark.parametrize("edit", ["missing", "garbled", "nan", "truncated"])
def test_missing_or_garbled_record_fails(tmp_path, edit):
    lines = (CASE / "record.txt").read_text().splitlines()
    path = tmp_path / "record.txt"
    if edit == "garbled":
        lines[500] = lines[500].replace("e", "x", 1)
    elif edit == "nan":
        lines[500] = lines[500].split()[0] + " nan"
    elif edit == "truncated":
        lines = lines[:50]
    if edit != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tie.TieError):
        count_error(tie.read_trace(path), T2_TAU)
