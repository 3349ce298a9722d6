"""The pump's preset ties (pre != 00): the sequence that the pump deck and
the model's tie case both run, the ties' resistances fitted from the
transistors' record, the response of two time constants read from one step,
and the counts that a check window reads from a vctl(t) record.

Each side of the filter is two nodes: the output (v2, C2) and C1's node
(v1), joined by R. A tie holds both through the preset ladder's tap: the
output through R_t, C1's node through R_z, and the tap sits behind R_l, the
ladder's own resistance a side for the 10 and 11 taps. Under 01 both sides
share the middle tap and their differential currents meet there, so the
ladder carries none of them (R_l = 0). With the tap eliminated (star to
delta), the difference between the sides, x = (vctl, vc1), follows

    C2 x2' = g_a (D - x2) + g_x (x1 - x2)
    C1 x1' = g_b (D - x1) + g_x (x2 - x1)

with G = g_t + g_z + g_l, g_a = g_t g_l / G, g_b = g_z g_l / G,
g_x = g_t g_z / G + 1/R (R_l = 0: g_a = g_t, g_b = g_z, g_x = 1/R), and
D the tie's differential level (0, +pre_v, -pre_v). model/hipq_lf_m.sv
solves the same equations a side.

Two sequences of pre run through the pump and the filter. SEQUENCE is the
fit's: the pump deck's copy B runs it and the ties' resistances are fitted
from its record. CHECK_RUN is the sequencer's own run, with hipq_seq's waits
and holds, from another starting state; the model bench's tie deck runs it
and the fit never reads that record, so the row tie_agreement compares the
model with transistors where the fit did not make them agree.
"""

from __future__ import annotations

import math

import numpy as np


class TieError(RuntimeError):
    """A tie record or fit that cannot be used."""


# The fit's sequence (s): pre 01 held from the start, then 11 at T0, 10 at
# T0 + HOLD, 01 at T0 + 2 HOLD, to T0 + 3 HOLD: the check's two ties, then
# a search's 01 after a tie.
T0 = 0.1e-6
HOLD = 2.0e-6
SEQUENCE = (("01", 0.0), ("11", T0), ("10", T0 + HOLD), ("01", T0 + 2 * HOLD))
T_END = T0 + 3 * HOLD
LEVEL = {"01": 0, "10": 1, "11": -1}    # 00: no tie

# hipq_seq's waits and windows at 50 MHz: a check counts W_LAST = 64 cycles
# after T_PRESET = 32; a search step W_STEP = 32 after T_SETTLE = 8, and the
# loop closes T_SETTLE after the check's last tie changes to 01.
WAIT = 0.64e-6          # T_PRESET
WINDOW = 1.28e-6        # W_LAST
CLOSE_WAIT = 0.16e-6    # T_SETTLE
STEP_WINDOW = 0.64e-6   # W_STEP
# a check's tie lasts T_PRESET + W_LAST and the count's handshake, 5 cycles
# (CHECK lasts 202 cycles for its two ties in the model around the logic)
CHECK_HOLD = 2.02e-6

# The sequencer's run (never fitted), en low: the filter held at the
# window's low end by the 11 tie from V_START, then the ties open (a search
# after the loop lost lock there, the filter left where it was); a search's
# 01 held 1 us; the check's 11 and 10; its move, 11 again from the window's
# top end, and 10; the close's 01 for T_SETTLE; the ties open for a search
# step's window from there. (A start with the ties open is no start for
# ngspice: the ladder's taps float and its operating point is wrong.)
V_START = -0.8
RUN_OPEN = 0.2e-6       # the ties open
RUN_T0 = 0.5e-6         # after the bias's start (0.18 us at most)
SEARCH_HOLD = 1.0e-6


def _check_run():
    seq, t = [("11", 0.0), ("00", RUN_OPEN)], RUN_T0
    for pre, hold in (("01", SEARCH_HOLD), ("11", CHECK_HOLD), ("10", CHECK_HOLD),
                      ("11", CHECK_HOLD), ("10", CHECK_HOLD), ("01", CLOSE_WAIT)):
        seq.append((pre, round(t, 12)))
        t += hold
    seq.append(("00", round(t, 12)))
    return tuple(seq), round(t + STEP_WINDOW + 20e-9, 12)


CHECK_RUN, RUN_END = _check_run()

FIT_SPAN = 1.0e-6       # each step's record taken into the fit
FIT_GRID = 2e-9         # its sampling


def changes(seq=SEQUENCE):
    """[(time, from, to)] of a sequence's changes of pre."""
    return [(t, a, b) for (a, _), (b, t) in zip(seq, seq[1:])]


def windows(seq=SEQUENCE, t_end=T_END):
    """The count windows read after each change to a tie, as
    [(time, from, to, name, start, end)]: "close", from CLOSE_WAIT for
    STEP_WINDOW (a search step's count, and the loop's start after the
    close), and "check", from WAIT for WINDOW; each where it ends before the
    next change to a tie (or the ties opening, 00) and by t_end."""
    out = []
    moves = changes(seq)
    for k, (tc, a, b) in enumerate(moves):
        if b not in LEVEL:
            continue
        nxt = next((t for t, _, to in moves[k + 1:] if to in LEVEL), t_end)
        for name, wait, span in (("close", CLOSE_WAIT, STEP_WINDOW), ("check", WAIT, WINDOW)):
            lo, hi = tc + wait, tc + wait + span
            if hi <= min(nxt, t_end) + 1e-12:
                out.append((tc, a, b, name, lo, hi))
    return out


def seq_arg(seq):
    """A sequence's changes as the model's tie case takes them (+seq):
    `PRE@T_NS` joined by commas."""
    return ",".join(f"{b}@{t * 1e9:.3f}" for t, _, b in changes(seq))


# ---------------------------------------------------------------------------
# The two-node model


def system(r, c1, c2, rt, rz, rl):
    """The matrix A of x' = A (x - D) for one tie (rl = 0: the shared tap).
    rt or rz may be math.inf (no tie at that node)."""
    gt = 0.0 if math.isinf(rt) else 1.0 / rt
    gz = 0.0 if math.isinf(rz) else 1.0 / rz
    if gt == 0.0 and gz == 0.0:
        raise TieError("a tie needs R_t or R_z")
    if rl == 0.0:
        ga, gb, gx = gt, gz, 1.0 / r
    else:
        gl = 1.0 / rl
        g = gt + gz + gl
        ga, gb, gx = gt * gl / g, gz * gl / g, gt * gz / g + 1.0 / r
    return np.array([[-(ga + gx) / c2, gx / c2],
                     [gx / c1, -(gb + gx) / c1]])


def time_constants(r, c1, c2, rt, rz, rl):
    """The tie's two time constants (s), fast first."""
    lam = np.linalg.eigvals(system(r, c1, c2, rt, rz, rl))
    if np.any(np.abs(lam.imag) > 1e-9 * np.abs(lam.real)) or np.any(lam.real >= 0):
        raise TieError(f"the tie's eigenvalues are not real and negative: {lam}")
    return tuple(sorted(-1.0 / lam.real))


def response(t, x0, level, r, c1, c2, rt, rz, rl):
    """x(t) (rows vctl, vc1) from x0 at t = 0 under a tie to level D."""
    return _evolve(system(r, c1, c2, rt, rz, rl), t, x0, level)


def _evolve(a, t, x0, level):
    lam, vec = np.linalg.eig(a)
    lam, vec = lam.real, vec.real
    y0 = np.linalg.solve(vec, np.asarray(x0, dtype=float) - level)
    t = np.asarray(t, dtype=float)
    return level + vec @ (y0[:, None] * np.exp(np.outer(lam, t)))


def run_sequence(t, seq, x0, pre_v, r, c1, c2, ties):
    """vctl and C1's difference (rows) at times t (rising, from 0) through a
    sequence of pre from the state x0 at time 0, as the model solves them:
    ties (rt, rz, rl) for the two-node tie, or a time constant (s) for the
    single-pole tie (both nodes follow the tie's level, the model without
    pre_r_ohm and pre_rz_ohm); under 00 the filter alone, C1 and C2 joined
    through R (the hold leak left out)."""

    def segment(pre, x, s):
        if pre not in LEVEL:
            g = 1.0 / r
            return _evolve(np.array([[-g / c2, g / c2], [g / c1, -g / c1]]), s, x, 0.0)
        level = LEVEL[pre] * pre_v
        if isinstance(ties, tuple):
            rt, rz, rl = ties
            return response(s, x, level, r, c1, c2, rt, rz, rl if level else 0.0)
        return level + np.outer(x - level, np.exp(-np.asarray(s, dtype=float) / ties))

    t = np.asarray(t, dtype=float)
    out = np.empty((2, t.size))
    state = np.asarray(x0, dtype=float)
    for k, (pre, ts) in enumerate(seq):
        te = seq[k + 1][1] if k + 1 < len(seq) else math.inf
        m = (t >= ts) & (t < te)
        out[:, m] = segment(pre, state, t[m] - ts)
        if math.isfinite(te):
            state = segment(pre, state, [te - ts])[:, 0]
    return out


# ---------------------------------------------------------------------------
# The transistors' record


def check_record(t, vctl, vc1=None):
    t = np.asarray(t, dtype=float)
    v = np.asarray(vctl, dtype=float)
    if t.ndim != 1 or t.size < 100 or v.shape != t.shape:
        raise TieError("a tie record needs at least 100 samples of time and vctl")
    if vc1 is not None and np.asarray(vc1).shape != t.shape:
        raise TieError("the C1 record does not match the time record")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))
            and (vc1 is None or np.all(np.isfinite(vc1)))):
        raise TieError("the tie record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise TieError("the tie record's time does not rise")
    return t, v


def settled(t, v, t_from, t_to, tol=0.5e-3):
    """vctl's final value before t_to: its mean over the last 100 ns, which
    must move by less than tol over the 200 ns before that (a tie that has
    not settled within its hold cannot give its level)."""
    m = (t >= t_to - 100e-9) & (t <= t_to)
    p = (t >= t_to - 300e-9) & (t <= t_to - 200e-9)
    if m.sum() < 3 or p.sum() < 3 or t_to - 300e-9 < t_from:
        raise TieError(f"too few samples before {t_to * 1e6:.3f} us")
    final, before = float(v[m].mean()), float(v[p].mean())
    if abs(final - before) > tol:
        raise TieError(f"vctl still moves {1e3 * (final - before):+.2f} mV in the last "
                       f"0.2 us of the tie ending at {t_to * 1e6:.3f} us")
    return final


def step_figures(t, v, t_change, t_next):
    """One change of pre: its final level, the times to come within 1 % and
    0.1 % of the step, and vctl's distance from its final level 0.16 us and
    0.64 us after the change (the sequencer's close and count waits)."""
    t, v = check_record(t, v)
    v0 = float(np.interp(t_change - 2e-9, t, v))
    vf = settled(t, v, t_change, t_next)
    step = vf - v0
    if abs(step) < 1e-3:
        raise TieError(f"no step at {t_change * 1e6:.3f} us ({1e3 * step:.2f} mV)")
    after = (t >= t_change) & (t < t_next)
    err = np.abs(v[after] - vf)
    out = {"from": v0, "final": vf}
    for frac, key in ((0.01, "t1pct"), (0.001, "t01pct")):
        outside = np.nonzero(err > frac * abs(step))[0]
        if outside.size == 0:
            out[key] = 0.0
        elif outside[-1] + 1 >= err.size:
            raise TieError(f"vctl never stays within {100 * frac} % of the step at "
                           f"{t_change * 1e6:.3f} us")
        else:
            out[key] = float(t[after][outside[-1] + 1] - t_change)
    for dt, key in ((0.16e-6, "err016"), (WAIT, "err064")):
        out[key] = float(np.interp(t_change + dt, t, v)) - vf
    return out


# ---------------------------------------------------------------------------
# The fits


def _lm(resid, p0, iters=60):
    """Levenberg-Marquardt on a residual function of a few parameters."""
    p = np.asarray(p0, dtype=float)
    r = resid(p)
    cost = float(r @ r)
    mu = 1e-3
    for _ in range(iters):
        jac = np.empty((r.size, p.size))
        for k in range(p.size):
            dp = np.zeros_like(p)
            dp[k] = 1e-6
            jac[:, k] = (resid(p + dp) - r) / 1e-6
        jtj, jtr = jac.T @ jac, jac.T @ r
        improved = False
        for _ in range(20):
            step = np.linalg.solve(jtj + mu * np.diag(np.diag(jtj) + 1e-30), -jtr)
            trial = p + step
            rt = resid(trial)
            ct = float(rt @ rt)
            if np.isfinite(ct) and ct < cost:
                p, r, done = trial, rt, cost - ct < 1e-12 * max(cost, 1e-30)
                cost = ct
                mu = max(mu / 3, 1e-9)
                improved = True
                break
            mu *= 4
        if not improved or done:
            break
    return p, r


def fit_ties(t, vctl, vc1, r, c1, c2, pre_v, moves=None):
    """R_t, R_z and R_l (ohm) from the transistors' record of the sequence:
    each change of pre taken from the record's own state at the change, over
    FIT_SPAN after it, vctl and vc1 both. Returns a dict with the three
    resistances, each tie's two time constants (s, fast first, at 01 and at
    10/11) and the fit's largest and rms misfit (V)."""
    t, vctl = check_record(t, vctl, vc1)
    vc1 = np.asarray(vc1, dtype=float)
    if not all(math.isfinite(x) and x > 0 for x in (r, c1, c2, pre_v)):
        raise TieError(f"the filter or the tie level is not positive: {r}, {c1}, {c2}, {pre_v}")
    moves = changes() if moves is None else moves
    segs = []
    for tc, _, to in moves:
        if tc < t[0] or tc + FIT_SPAN > t[-1]:
            raise TieError(f"the record does not cover {tc * 1e6:.3f} to "
                           f"{(tc + FIT_SPAN) * 1e6:.3f} us")
        tau = np.arange(0.0, FIT_SPAN, FIT_GRID)
        x0 = (float(np.interp(tc, t, vctl)), float(np.interp(tc, t, vc1)))
        meas = np.vstack([np.interp(tc + tau, t, vctl), np.interp(tc + tau, t, vc1)])
        segs.append((tau, x0, LEVEL[to] * pre_v, LEVEL[to] != 0, meas))

    def resid(logp):
        rt, rz, rl = np.exp(logp)
        out = []
        for tau, x0, lv, outer, meas in segs:
            x = response(tau, x0, lv, r, c1, c2, rt, rz, rl if outer else 0.0)
            out.append((x - meas).ravel())
        return np.concatenate(out)

    best = None
    for start in ((3e3, 0.5e3, 1e3), (10e3, 2e3, 0.3e3), (1e3, 0.2e3, 3e3)):
        p, res = _lm(resid, np.log(start))
        if best is None or float(res @ res) < float(best[1] @ best[1]):
            best = (p, res)
    p, res = best
    rt, rz, rl = (float(x) for x in np.exp(p))
    if not all(math.isfinite(x) and 1.0 < x < 1e8 for x in (rt, rz, rl)):
        raise TieError(f"the tie fit diverged: R_t {rt}, R_z {rz}, R_l {rl}")
    return {"rt": rt, "rz": rz, "rl": rl,
            "taus_mid": time_constants(r, c1, c2, rt, rz, 0.0),
            "taus_outer": time_constants(r, c1, c2, rt, rz, rl),
            "misfit_max": float(np.max(np.abs(res))),
            "misfit_rms": float(np.sqrt(np.mean(res * res)))}


def two_pole(t, v, t_change, span=FIT_SPAN):
    """A step's response read as v_f + a1 exp(-s/tau1) + a2 exp(-s/tau2),
    s = t - t_change, over span: returns (tau_fast, tau_slow, v_f, largest
    misfit). A record that a single pole or no step describes raises
    TieError."""
    t, v = check_record(t, v)
    if t_change < t[0] or t_change + span > t[-1]:
        raise TieError("the record does not cover the step")
    s = np.arange(0.0, span, FIT_GRID)
    y = np.interp(t_change + s, t, v)
    if np.ptp(y) < 1e-3:
        raise TieError("no step in the record")

    def amps(logtau):
        basis = np.column_stack([np.ones_like(s), np.exp(-s / np.exp(logtau[0])),
                                 np.exp(-s / np.exp(logtau[1]))])
        coef, *_ = np.linalg.lstsq(basis, y, rcond=None)
        return basis, coef

    def resid(logtau):
        basis, coef = amps(logtau)
        return basis @ coef - y

    best = None
    for start in ((5e-9, 100e-9), (20e-9, 300e-9), (2e-9, 40e-9)):
        p, res = _lm(resid, np.log(start))
        if best is None or float(res @ res) < float(best[1] @ best[1]):
            best = (p, res)
    p, res = best
    taus = np.exp(p)
    _, coef = amps(p)
    if not np.all(np.isfinite(taus)) or np.any(taus <= 0) or np.any(taus > 10 * span):
        raise TieError(f"no two time constants in the record: {taus}")
    order = np.argsort(taus)
    taus, a = taus[order], coef[1:][order]
    step = abs(y[0] - coef[0])
    if abs(taus[1] / taus[0] - 1) < 0.05 or min(abs(a[0]), abs(a[1])) < 1e-3 * step:
        raise TieError(f"the record is one pole, not two: taus {taus}, amplitudes {a}")
    return float(taus[0]), float(taus[1]), float(coef[0]), float(np.max(np.abs(res)))


# ---------------------------------------------------------------------------
# What a check window counts


def window_count(t, vctl, t_change, f_of_v, n, wait=WAIT, window=WINDOW):
    """fb's expected count over the check's window after a change of pre:
    the integral of f_ring(vctl(t)) / N from t_change + wait to t_change +
    wait + window (f_of_v: the ring's frequency in Hz at vctl)."""
    t, v = check_record(t, vctl)
    lo, hi = t_change + wait, t_change + wait + window
    if lo < t[0] or hi > t[-1]:
        raise TieError(f"the record ({t[0] * 1e6:.3f} to {t[-1] * 1e6:.3f} us) does not "
                       f"cover the window {lo * 1e6:.3f} to {hi * 1e6:.3f} us")
    grid = np.linspace(lo, hi, 2561)
    f = np.array([f_of_v(x) for x in np.interp(grid, t, v)]) / n
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise TieError("the ring's frequency is not positive over the window")
    trap = getattr(np, "trapezoid", None) or np.trapz
    return float(trap(f, grid))


def count_errors(model, transistors, f_of_v, n, wins=None):
    """For each count window (windows()): (time, from, to, window, model's
    count, transistors' count, model - transistors). model and transistors
    are (t, vctl) records of the same sequence."""
    wins = windows() if wins is None else wins
    out = []
    for tc, a, b, name, lo, hi in wins:
        cm = window_count(*model, tc, f_of_v, n, lo - tc, hi - lo)
        ct = window_count(*transistors, tc, f_of_v, n, lo - tc, hi - lo)
        out.append((tc, a, b, name, cm, ct, cm - ct))
    if not out:
        raise TieError("no count window to compare")
    return out


def worst(rows):
    """The row of count_errors with the largest |model - transistors|."""
    if not rows:
        raise TieError("no count window to compare")
    return max(rows, key=lambda row: abs(row[-1]))


def vctl_errors(model, transistors, seq, after=CLOSE_WAIT):
    """For each change to a tie: (time, from, to, model's vctl, transistors'
    vctl, model - transistors) at `after` from the change (the close's
    wait)."""
    out = []
    for tc, a, b in changes(seq):
        if b not in LEVEL:
            continue
        vals = []
        for t, v in (model, transistors):
            t, v = check_record(t, v)
            if not t[0] <= tc + after <= t[-1]:
                raise TieError(f"the record does not cover {(tc + after) * 1e6:.3f} us")
            vals.append(float(np.interp(tc + after, t, v)))
        out.append((tc, a, b, vals[0], vals[1], vals[0] - vals[1]))
    return out


def read_trace(path):
    """The model's tie trace: `t_s vctl_v` a line, time rising. A missing,
    garbled or short trace raises TieError."""
    try:
        lines = open(path).read().splitlines()
    except OSError as exc:
        raise TieError(f"tie trace {path}: cannot read: {exc}") from exc
    rows = []
    for no, raw in enumerate(lines, 1):
        s = raw.split("#", 1)[0].split()
        if not s:
            continue
        if len(s) != 2:
            raise TieError(f"tie trace {path}:{no}: expected `t_s vctl_v`: {raw!r}")
        try:
            rows.append((float(s[0]), float(s[1])))
        except ValueError as exc:
            raise TieError(f"tie trace {path}:{no}: not numbers: {raw!r}") from exc
    if len(rows) < 100:
        raise TieError(f"tie trace {path}: {len(rows)} lines, fewer than 100")
    t, v = (np.array(x) for x in zip(*rows))
    check_record(t, v)
    return t, v


def equations_errors(record, f_of_v, pre_v, r, c1, c2, ties, n=16):
    """count_errors over windows(CHECK_RUN, RUN_END) for the model's
    equations (run_sequence, with ties as it takes them) against a
    transistor record (t, vctl) of CHECK_RUN."""
    t = np.arange(0.0, RUN_END + 1e-12, 5e-9)
    x = run_sequence(t, CHECK_RUN, (V_START, V_START), pre_v, r, c1, c2, ties)
    return count_errors((t, x[0]), record, f_of_v, n, windows(CHECK_RUN, RUN_END))

