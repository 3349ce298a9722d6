"""Measurements on ngspice transient results.

Every function here either returns a figure or raises MeasureError: a
missing file, a garbled line, a NaN or a record too short for the figure
asked for never turns into a number.

Units are SI throughout: seconds, hertz, volts, amperes, watts; phase errors
are in degrees where the name says so.
"""

from __future__ import annotations

import math
import os

import numpy as np


class MeasureError(Exception):
    """A figure could not be measured from the data given."""


# ---------------------------------------------------------------------------
# Reading ngspice output


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Read a file written by ngspice `wrdata` under `set wr_singlescale`
    and `set wr_vecnames`.

    The first line holds the column names, the first of them `time`; every
    other line holds one number a column. Returns {name: array}, names as
    ngspice wrote them (`v(out)`, `i(V1)`, ...).
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    lines = [(n + 1, ln) for n, ln in enumerate(lines) if ln.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0][1].split()
    if names[0] != "time":
        raise MeasureError(
            f"{path}: first column is {names[0]!r}, not 'time' "
            "(wrdata needs wr_singlescale and wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a column name appears twice: {names}")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    rows = np.empty((len(lines) - 1, len(names)))
    for r, (lineno, text) in enumerate(lines[1:]):
        fields = text.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}:{lineno}: {len(fields)} columns, expected {len(names)}")
        try:
            rows[r] = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{lineno}: not a number: {exc}") from exc
    if not np.all(np.isfinite(rows)):
        bad = int(np.argwhere(~np.isfinite(rows))[0][0])
        raise MeasureError(f"{path}:{lines[bad + 1][0]}: NaN or infinity")
    t = rows[:, 0]
    if not np.all(np.diff(t) > 0):
        bad = int(np.argmax(np.diff(t) <= 0))
        raise MeasureError(
            f"{path}:{lines[bad + 2][0]}: time not strictly increasing")
    return {name: rows[:, c].copy() for c, name in enumerate(names)}


# ---------------------------------------------------------------------------
# Edges and frequency


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasureError("time and signal must be one-dimensional")
    if t.shape != v.shape:
        raise MeasureError(f"time has {t.size} samples, signal {v.size}")
    if t.size < 2:
        raise MeasureError("fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("NaN or infinity in the waveform")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time not strictly increasing")
    return t, v


def crossings(t, v, level, edge="rise") -> np.ndarray:
    """Times where v crosses `level` going up (edge='rise') or down
    (edge='fall'), linearly interpolated between samples.

    A sample exactly at the level counts as high, so rises and falls always
    alternate, and a signal that only touches the level from below gives a
    rise at the touch and a fall just after it.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise MeasureError("level is not finite")
    high = v >= level
    if edge == "rise":
        i = np.flatnonzero(~high[:-1] & high[1:])
    else:
        i = np.flatnonzero(high[:-1] & ~high[1:])
    v0, v1 = v[i], v[i + 1]
    return t[i] + (level - v0) / (v1 - v0) * (t[i + 1] - t[i])


def crossings_cubic(t, v, level, edge="rise") -> np.ndarray:
    """The crossings of crossings(), each time refined on the cubic through
    the samples k-1, k, k+1 and k+2 about the interval [k, k+1] that holds
    it: the cubic's root in that interval (the one nearest the straight
    line's where it has more). The first and last intervals of the record
    keep the straight line's time.

    On an edge sampled a few times over its rise, the straight line's error
    falls with the square of the step and the cubic's with its fourth power;
    on a straight ramp the two agree.
    """
    lin = crossings(t, v, level, edge)
    t, v = _waveform(t, v)
    level = float(level)
    high = v >= level
    if edge == "rise":
        idx = np.flatnonzero(~high[:-1] & high[1:])
    else:
        idx = np.flatnonzero(high[:-1] & ~high[1:])
    out = lin.copy()
    for n, k in enumerate(idx):
        if k < 1 or k + 2 >= t.size:
            continue
        ts = t[k - 1:k + 3]
        h = ts[2] - ts[1]
        x = (ts - ts[1]) / h
        # the cubic through four points, in x = 0 at sample k, 1 at k + 1
        roots = np.roots(np.polyfit(x, v[k - 1:k + 3] - level, 3))
        roots = roots[np.abs(roots.imag) <= 1e-7].real
        roots = roots[(roots >= -1e-9) & (roots <= 1 + 1e-9)]
        if roots.size == 0:
            raise MeasureError(f"no cubic root in [{ts[1]:.6g}, {ts[2]:.6g}] s")
        x_lin = (lin[n] - ts[1]) / h
        out[n] = ts[1] + h * float(roots[np.argmin(np.abs(roots - x_lin))])
    return out


def frequency(t, v, level, t_start=None, t_stop=None, min_cycles=4) -> float:
    """Frequency (Hz) from the rising crossings of `level` inside
    [t_start, t_stop]: (n - 1) / (last - first). Needs at least
    min_cycles + 1 crossings in the window."""
    if int(min_cycles) != min_cycles or min_cycles < 1:
        raise MeasureError(f"min_cycles must be a whole number >= 1, not {min_cycles}")
    tc = crossings(t, v, level, "rise")
    if t_start is not None:
        tc = tc[tc >= t_start]
    if t_stop is not None:
        tc = tc[tc <= t_stop]
    if tc.size < min_cycles + 1:
        raise MeasureError(
            f"{tc.size} rising crossings of {level} in the window, "
            f"need {int(min_cycles) + 1}")
    return (tc.size - 1) / (tc[-1] - tc[0])


def _edges(name, e):
    e = np.asarray(e, dtype=float)
    if e.ndim != 1:
        raise MeasureError(f"{name}: edge times must be one-dimensional")
    if not np.all(np.isfinite(e)):
        raise MeasureError(f"{name}: NaN or infinity in the edge times")
    if not np.all(np.diff(e) > 0):
        raise MeasureError(f"{name}: edge times not strictly increasing")
    return e


def _positive(name, x):
    x = float(x)
    if not (math.isfinite(x) and x > 0):
        raise MeasureError(f"{name} must be a positive number, not {x}")
    return x


# ---------------------------------------------------------------------------
# Lock


def lock_error(edges, f_out, t_end, n_ref=20, f_ref=50e6) -> float:
    """Largest timing error (s) of the output's rising edges over the last
    n_ref reference cycles before t_end, against an ideal clock at exactly
    f_out aligned on their mean.

    Each edge in [t_end - n_ref/f_ref, t_end] gets the index
    k = round((t_k - t_first) f_out); with offset = mean(t_k - k/f_out) the
    error is max |t_k - k/f_out - offset|. A loop on the wrong count drifts
    by a period every f_out/|f - f_out| cycles and a phase still settling
    moves; both show here. Fewer edges than 90 % of n_ref f_out/f_ref, or
    two edges on one index, raise MeasureError.
    """
    f_out = _positive("f_out", f_out)
    f_ref = _positive("f_ref", f_ref)
    n_ref = _positive("n_ref", n_ref)
    e = _edges("edges", edges)
    t_end = float(t_end)
    e = e[(e >= t_end - n_ref / f_ref) & (e <= t_end)]
    expected = n_ref * f_out / f_ref
    if e.size < max(0.9 * expected, 2):
        raise MeasureError(
            f"{e.size} edges in the last {n_ref:g} reference cycles, "
            f"expected {expected:.0f}")
    k = np.round((e - e[0]) * f_out)
    if np.any(np.diff(k) < 1):
        raise MeasureError("two edges fall on one period of f_out: "
                           "the output runs faster than f_out")
    dev = e - k / f_out
    return float(np.max(np.abs(dev - dev.mean())))


# ---------------------------------------------------------------------------
# Reference spur


def _square_coefficients(rise, fall, freqs, t0, t1):
    """Complex Fourier coefficients (peak amplitude, 2/T of the integral)
    at `freqs` of the +-1 square wave that goes to +1 at each rise and to -1
    at each fall, over the window [t0, t1]."""
    rise = _edges("rise", rise)
    fall = _edges("fall", fall)
    t = np.concatenate([rise, fall])
    s = np.concatenate([np.ones(rise.size), -np.ones(fall.size)])
    order = np.argsort(t, kind="stable")
    t, s = t[order], s[order]
    if np.any(np.diff(t) <= 0):
        raise MeasureError("a rise and a fall at the same time")
    if np.any(s[1:] == s[:-1]):
        raise MeasureError("rises and falls do not alternate")
    before = t < t0
    inside = (t >= t0) & (t < t1)
    if np.any(before):
        level0 = s[before][-1]
    elif np.any(inside):
        level0 = -s[inside][0]
    else:
        raise MeasureError("no edge inside the window")
    # segment j runs from bounds[j] to bounds[j+1] at levels[j]
    bounds = np.concatenate([[t0], t[inside], [t1]]) - t0
    levels = np.concatenate([[level0], s[inside]])
    out = []
    for f in freqs:
        w = 2 * np.pi * f
        ph = np.exp(-1j * w * bounds)
        integral = np.sum(levels * (ph[:-1] - ph[1:])) / (1j * w)
        out.append(2 * integral / (t1 - t0))
    return np.array(out)


# The slow phase trend's order: a cubic follows a phase ramp (a frequency
# offset) and the loop's settling after a kick (40 ps decaying with 50 ns:
# -64 dBc left by a quadratic, -85 dBc by a cubic, over ten cycles) and
# takes at most 0.18 dB from a 50 MHz phase modulation over ten reference
# cycles (0.011 dB over forty)
DETREND_ORDER = 3


def detrend_edges(rise, fall, f_out, t0, t1, order=None):
    """The rising and falling edges about the window [t0, t1] with their
    slow phase trend removed: each rise inside the window gets the index
    k = round((t_k - t_first) f_out) of the ideal f_out grid, a polynomial
    of `order` in time is fitted to the deviations t_k - t_first - k/f_out,
    and its value at each edge's time is subtracted from every rise and
    fall within two output periods of the window. Returns (rise, fall).
    order: DETREND_ORDER unless given.

    A window holding fewer rises than 90 % of (t1 - t0) f_out, a record that
    does not reach both ends of the window, or consecutive rises not one
    period of f_out apart (a missed or doubled edge, or a clock elsewhere)
    raise MeasureError.
    """
    rise = _edges("rise", rise)
    fall = _edges("fall", fall)
    f_out = _positive("f_out", f_out)
    t0, t1 = float(t0), float(t1)
    if not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    order = DETREND_ORDER if order is None else order
    if int(order) != order or not 0 <= order <= 5:
        raise MeasureError(f"order must be a whole number from 0 to 5, not {order}")
    per = 1 / f_out
    inside = rise[(rise >= t0) & (rise < t1)]
    expected = (t1 - t0) * f_out
    if inside.size < max(0.9 * expected, order + 2):
        raise MeasureError(f"{inside.size} rises in the window, expected {expected:.0f}")
    if inside[0] > t0 + 1.5 * per or inside[-1] < t1 - 1.5 * per:
        raise MeasureError("the edges do not cover the window")
    k = np.round((inside - inside[0]) * f_out)
    if np.any(np.diff(k) != 1):
        raise MeasureError("consecutive rises are not one period of f_out apart: "
                           "a missed or doubled edge, or the clock is not at f_out")
    span = t1 - t0
    x = (inside - t0) / span
    # deviations from the grid through the first rise
    coef = np.polyfit(x, inside - inside[0] - k * per, int(order))
    near = lambda e: e[(e >= t0 - 2 * per) & (e < t1 + 2 * per)]     # noqa: E731
    rise, fall = near(rise), near(fall)
    return (rise - np.polyval(coef, (rise - t0) / span),
            fall - np.polyval(coef, (fall - t0) / span))


def ref_sidebands_dbc(rise, fall, f_out, f_ref, t_end, n_ref=40):
    """(lower, upper): the output's sidebands at f_out - f_ref and
    f_out + f_ref in dBc, from its rising and falling edge times over the
    window [t_end - n_ref/f_ref, t_end], the edges' slow phase trend
    removed first (see ref_spur_dbc)."""
    f_out = _positive("f_out", f_out)
    f_ref = _positive("f_ref", f_ref)
    n_ref = _positive("n_ref", n_ref)
    if f_ref >= f_out:
        raise MeasureError("f_ref must lie below f_out")
    t1 = float(t_end)
    t0 = t1 - n_ref / f_ref
    rise, fall = detrend_edges(rise, fall, f_out, t0, t1)
    lo, c, hi = np.abs(_square_coefficients(
        rise, fall, (f_out - f_ref, f_out, f_out + f_ref), t0, t1))
    ideal = 4 / np.pi
    if c < 0.5 * ideal:
        raise MeasureError(
            f"carrier at {f_out:g} Hz is {c / ideal:.3f} of an ideal square "
            "wave's: the output is not at f_out in this window")
    if lo == 0 or hi == 0:
        raise MeasureError("a sideband is exactly zero: no edges to measure")
    return 20 * math.log10(lo / c), 20 * math.log10(hi / c)


def ref_spur_dbc(rise, fall, f_out, f_ref, t_end, n_ref=40) -> float:
    """Larger reference sideband of the output, in dBc.

    The edges' slow phase trend over the window is removed first
    (detrend_edges: a cubic fitted to the rises' deviations from the
    ideal f_out grid, subtracted from every rise and fall): a window of a
    few reference cycles would otherwise read the loop's own phase drift
    as a spur (a 40 ps ramp over ten cycles at 800 MHz reads -49.9 dBc
    with no spur at all). The output is then taken as a +-1 square wave
    that switches at its edge times; its Fourier coefficients at f_out and
    f_out +- f_ref are the exact integrals over the last n_ref reference
    cycles before t_end (a whole number of output cycles, so an ideal
    clock leaves nothing in the sidebands). Phase modulation of beta
    radians at f_ref reads 20 log10(beta/2), less 0.18 dB at most over
    ten cycles for the detrend. Pass f_out = N f_ref, the frequency the
    loop locks to, not a measured one. Missed or doubled edges, a record
    short of the window, or a carrier below half an ideal square wave's
    (output not at f_out) raise MeasureError.
    """
    return max(ref_sidebands_dbc(rise, fall, f_out, f_ref, t_end, n_ref))


# ---------------------------------------------------------------------------
# Quadrature


# ---------------------------------------------------------------------------
# Power


def average_power(t, v, i, t0, t1) -> float:
    """Mean power (W) drawn from a supply over [t0, t1], trapezoid rule.

    v is the supply voltage (array or constant), i the current DRAWN from
    the supply (positive when it delivers power). ngspice reports a voltage
    source's current flowing into its + terminal, so pass
    i = -i(Vsupply). A clearly negative mean (a swapped sign) raises
    MeasureError.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v.ndim == 0:
        v = np.full(t.shape, float(v))
    t, i = _waveform(t, i)
    t, v = _waveform(t, v)
    t0, t1 = float(t0), float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(
            f"window [{t0:g}, {t1:g}] not inside the record [{t[0]:g}, {t[-1]:g}]")
    p = v * i
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    pp = np.concatenate([[np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]])
    mean = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)) / (t1 - t0))
    scale = float(np.sum(0.5 * np.abs(pp[1:] + pp[:-1]) * np.diff(tt)) / (t1 - t0))
    if mean < 0 and -mean > 1e-6 * scale:
        raise MeasureError(
            f"mean power drawn is negative ({mean:g} W): pass the current "
            "drawn, -i(Vsupply)")
    return mean


# ---------------------------------------------------------------------------
# The closed loop's trace (transistor loop run)


def edge_frequency(edges, t0, t1, min_cycles=8) -> float:
    """Frequency (Hz) of a clock from its rising edge times inside
    [t0, t1]: the least-squares slope of edge time against cycle count.

    Consecutive edges must be consecutive cycles: a period more than 25 %
    away from the median (a missed or doubled edge) raises MeasureError, as
    do fewer than min_cycles + 1 edges.
    """
    e = _edges("edges", edges)
    t0, t1 = float(t0), float(t1)
    if not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    e = e[(e >= t0) & (e <= t1)]
    if e.size < int(min_cycles) + 1:
        raise MeasureError(f"{e.size} edges in [{t0:g}, {t1:g}], "
                           f"need {int(min_cycles) + 1}")
    per = np.diff(e)
    med = float(np.median(per))
    if np.any(np.abs(per - med) > 0.25 * med):
        raise MeasureError("edge spacing varies by more than 25 %: "
                           "a missed or doubled edge")
    k = np.arange(e.size, dtype=float)
    slope = np.polyfit(k, e, 1)[0]
    return float(1.0 / slope)


def phase_error_trace(ref_edges, fb_edges, t_close, f_ref=50e6):
    """(k, t_ref, fb - ref) at the PFD, one value a reference cycle from
    closing on: the k-th ref rising edge after t_close paired with the k-th
    fb rising edge after t_close, in order, as a tri-state PFD pairs them.
    Positive: fb lags ref.

    Raises MeasureError when fewer than two pairs exist, when the counts of
    ref and fb edges after t_close differ by more than one (a slipped or
    stopped loop has no phase trace), or when any pair lies a reference
    period or more apart.
    """
    f_ref = _positive("f_ref", f_ref)
    r = _edges("ref", ref_edges)
    f = _edges("fb", fb_edges)
    t_close = float(t_close)
    r = r[r > t_close]
    f = f[f > t_close]
    if abs(r.size - f.size) > 1:
        raise MeasureError(f"{r.size} ref edges and {f.size} fb edges after "
                           "closing: the loop slipped or stopped")
    m = min(r.size, f.size)
    if m < 2:
        raise MeasureError(f"{m} ref-fb pairs after closing, need 2")
    r, f = r[:m], f[:m]
    pe = f - r
    if np.any(np.abs(pe) >= 1 / f_ref):
        bad = int(np.argmax(np.abs(pe) >= 1 / f_ref))
        raise MeasureError(f"pair {bad}: fb - ref = {pe[bad]:g} s, a "
                           "reference period or more")
    return np.arange(m), r, pe


def phase_drift(t, pe) -> float:
    """Drift (s) of a phase-error trace over its span: the least-squares
    slope of pe against t times (t[-1] - t[0]). Positive: fb falls
    further behind."""
    t = _edges("t", t)
    pe = np.asarray(pe, dtype=float)
    if pe.shape != t.shape or t.size < 3 or not np.all(np.isfinite(pe)):
        raise MeasureError("phase drift needs at least three finite points, "
                           "one a time")
    return float(np.polyfit(t - t[0], pe, 1)[0] * (t[-1] - t[0]))


def settle_time(edges, f_out, t_from, t_end, limit, n_ref=20, f_ref=50e6):
    """When the loop settled: the earliest end t_w of an n_ref-cycle window
    (stepped one reference cycle at a time from t_from + n_ref/f_ref to
    t_end) from which lock_error over the window stays below `limit` in
    every later window. None if the last window is not below it.

    A window whose edges cannot be matched to an ideal clock at f_out (too
    few, or two in one period) counts as not settled.
    """
    e = _edges("edges", edges)
    f_out = _positive("f_out", f_out)
    f_ref = _positive("f_ref", f_ref)
    limit = _positive("limit", limit)
    t_from, t_end = float(t_from), float(t_end)
    n_win = int(np.floor((t_end - t_from) * f_ref - n_ref + 1e-9))
    if n_win < 0:
        raise MeasureError(f"record after {t_from:g} s is shorter than "
                           f"{n_ref:g} reference cycles")
    ends = t_end - np.arange(n_win + 1)[::-1] / f_ref   # last one is t_end
    ok = np.zeros(ends.size, dtype=bool)
    for i, te in enumerate(ends):
        try:
            ok[i] = lock_error(e, f_out, te, n_ref, f_ref) < limit
        except MeasureError:
            ok[i] = False
    if not ok[-1]:
        return None
    bad = np.flatnonzero(~ok)
    return float(ends[0] if bad.size == 0 else ends[bad[-1] + 1])


def pulse_widths(t, v, level, t0, t1) -> np.ndarray:
    """Widths (s) of the high pulses of v (above `level`) that rise and
    fall inside [t0, t1]."""
    r = crossings(t, v, level, "rise")
    f = crossings(t, v, level, "fall")
    t0, t1 = float(t0), float(t1)
    if not t1 > t0:
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty")
    r = r[(r >= t0) & (r <= t1)]
    out = []
    for tr in r:
        j = int(np.searchsorted(f, tr, side="right"))
        if j < f.size and f[j] <= t1:
            out.append(f[j] - tr)
    return np.array(out)


def time_average(t, v, t0, t1) -> float:
    """Time average of v over [t0, t1] (trapezoid rule on the record's own
    steps, interpolated at the ends): a sample mean would weight the short
    steps that ngspice takes at edges."""
    t, v = _waveform(t, v)
    t0, t1 = float(t0), float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(
            f"window [{t0:g}, {t1:g}] not inside the record [{t[0]:g}, {t[-1]:g}]")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inside], [t1]])
    vv = np.concatenate([[np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]])
    return float(np.sum(0.5 * (vv[1:] + vv[:-1]) * np.diff(tt)) / (t1 - t0))
