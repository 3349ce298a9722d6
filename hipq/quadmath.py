"""Quadrature arithmetic for the quad bench: the four phase spacings of
ck0 -> ck90 -> ck180 -> ck270 -> ck0, averaged over whole cycles, and the
search for the band and control voltage that put the ring at its target
frequency.

Every function here returns a figure or raises QuadError (a MeasureError):
a missing phase, edges out of order, a cycle count too small or a garbled
argument never becomes a number. Times in seconds, frequencies in hertz,
angles in degrees.
"""

from __future__ import annotations

import math

import numpy as np

from hipq.measure import MeasureError
from hipq.measure import _edges as _measure_edges

PHASES = ("ck0", "ck90", "ck180", "ck270")


class QuadError(MeasureError):
    """A quadrature figure or a search step could not be formed."""


def _edges(name, e):
    """measure's edge check (one-dimensional, finite, strictly rising),
    raised as QuadError, and at least one edge."""
    try:
        e = _measure_edges(name, e)
    except QuadError:
        raise
    except MeasureError as exc:
        raise QuadError(str(exc)) from exc
    if e.size == 0:
        raise QuadError(f"{name} has no edges")
    return e


def cycles(e0, e90, e180, e270):
    """The edges of whole cycles, as an (n, 5) array: each row holds one
    rising edge of ck0, the next edges of ck90, ck180 and ck270 after it in
    that order, and the next ck0 edge.

    Cycle k starts at ck0's k-th edge; the other phases start at their first
    edge after the phase before them and are then paired by index. Every
    row must rise strictly in time, ck0 -> ck90 -> ck180 -> ck270 -> ck0: a
    phase that leads where it should lag, a missed or doubled edge, or a
    phase at another rate breaks that order and raises QuadError rather
    than being reordered.
    """
    ph = [_edges(n, e) for n, e in zip(PHASES, (e0, e90, e180, e270))]
    starts = [0]
    t = ph[0][0]
    for p, e in enumerate(ph[1:], 1):
        j = int(np.searchsorted(e, t, side="right"))
        if j >= e.size:
            raise QuadError(f"no {PHASES[p]} edge after the first {PHASES[p - 1]} edge")
        starts.append(j)
        t = e[j]
    n = min(ph[0].size - 1, *(e.size - j for e, j in zip(ph[1:], starts[1:])))
    if n < 1:
        raise QuadError("not one whole cycle of all four phases")
    rows = np.column_stack([e[j:j + n] for e, j in zip(ph, starts)] + [ph[0][1:n + 1]])
    bad = np.flatnonzero(np.any(np.diff(rows, axis=1) <= 0, axis=1))
    if bad.size:
        k = int(bad[0])
        raise QuadError(f"cycle {k} from {rows[k, 0]:.6g} s: the phases do not follow "
                        "ck0 -> ck90 -> ck180 -> ck270 -> ck0 "
                        f"({', '.join(f'{x:.6g}' for x in rows[k])})")
    return rows


def spacings_deg(e0, e90, e180, e270):
    """The four spacings of every whole cycle in degrees, as an (n, 4)
    array: ck0 -> ck90, ck90 -> ck180, ck180 -> ck270, ck270 -> next ck0,
    each as a share of that cycle's own ck0 period x 360 (a row sums to
    360)."""
    rows = cycles(e0, e90, e180, e270)
    period = rows[:, 4] - rows[:, 0]
    return np.diff(rows, axis=1) / period[:, None] * 360.0


def quad_errors(e0, e90, e180, e270, min_cycles=8):
    """(signed, err_deg, se_deg): the four spacings' mean deviations from 90
    degrees (signed, in the order ck0 -> ck90, ck90 -> ck180,
    ck180 -> ck270, ck270 -> ck0; positive: that spacing is wider than a
    quarter period), the largest of their magnitudes, and the largest
    standard error of a spacing's mean over the cycles (the averaging's
    own error). Needs at least min_cycles whole cycles."""
    if int(min_cycles) != min_cycles or min_cycles < 2:
        raise QuadError(f"min_cycles must be a whole number >= 2, not {min_cycles}")
    s = spacings_deg(e0, e90, e180, e270)
    n = s.shape[0]
    if n < min_cycles:
        raise QuadError(f"{n} whole cycles of all four phases, need {int(min_cycles)}")
    signed = s.mean(axis=0) - 90.0
    se = s.std(axis=0, ddof=1) / math.sqrt(n)
    return signed, float(np.max(np.abs(signed))), float(np.max(se))


# ---------------------------------------------------------------------------
# The search for the target frequency


def nearest_band(freqs, target):
    """The band whose frequency lies nearest the target on a log scale,
    from {band: Hz}; None values (no oscillation) are skipped. Of two bands
    equally near, the lower code is taken."""
    target = _positive("target", target)
    best = None
    for band in sorted(freqs):
        f = freqs[band]
        if f is None:
            continue
        d = abs(math.log(_positive(f"band {band}'s frequency", f) / target))
        if best is None or d < best[1]:
            best = (band, d)
    if best is None:
        raise QuadError("no band oscillates")
    return best[0]


def band_estimate(f_lo, f_hi, b_lo, b_hi, target, lowest=0, highest=31):
    """The band nearest the target on the geometric line through two bands'
    frequencies (b_lo at f_lo, b_hi at f_hi, b_hi > b_lo, f_hi > f_lo),
    extended past them where the target lies outside and clipped to the
    bank's codes [lowest, highest]."""
    f_lo, f_hi, target = (_positive(n, x) for n, x in
                          (("f_lo", f_lo), ("f_hi", f_hi), ("target", target)))
    if not (b_hi > b_lo and f_hi > f_lo):
        raise QuadError(f"band {b_hi} ({f_hi:g} Hz) must lie above band {b_lo} ({f_lo:g} Hz)")
    x = b_lo + (b_hi - b_lo) * math.log(target / f_lo) / math.log(f_hi / f_lo)
    return int(min(highest, max(lowest, math.floor(x + 0.5))))


def next_band(freqs, target, lowest=0, highest=31):
    """The next band to try, or None once the band nearest the target is
    bracketed: the nearest band tried so far, if it lies below the target
    and the code above it is untried (or above, and the code below), gives
    that neighbour."""
    b = nearest_band(freqs, target)
    if freqs[b] < target and b < highest and b + 1 not in freqs:
        return b + 1
    if freqs[b] > target and b > lowest and b - 1 not in freqs:
        return b - 1
    return None


def secant(points, target, gain, lo, hi):
    """The next control voltage towards the target frequency, from the
    runs so far (a list of (vctl, Hz), in order). With one point, a step of
    log(target / f) / gain volts (gain: the design's Kvco/f per volt); with
    more, the secant through the last two in log frequency (or that first
    step again where the two give no slope). Clipped to [lo, hi]."""
    target = _positive("target", target)
    gain = _positive("gain", gain)
    if not points:
        raise QuadError("no run to step from")
    v1, f1 = points[-1]
    y1 = math.log(target / _positive("frequency", f1))
    slope = gain
    if len(points) >= 2:
        v0, f0 = points[-2]
        dy = math.log(_positive("frequency", f1) / _positive("frequency", f0))
        if v1 != v0 and dy / (v1 - v0) > 0:
            slope = dy / (v1 - v0)
    return float(min(hi, max(lo, v1 + y1 / slope)))


def tune_next(points, target, gain, lo, hi, aim, near):
    """The tuning's next step on one band, from its runs so far (a list of
    (vctl, Hz), in order; the first is the band's run at vctl = 0):

    - ("measure", v): the last run lies within aim of the target (v: its
      control), or within near of it with two runs or more, whose secant
      gives v from the band's own slope with no further run to check it;
    - ("run", v): one more search run, at v = secant(points, ...);
    - ("clipped", v): the secant's control repeats one already run (it was
      clipped to [lo, hi]); v is the control of the run nearest the target
      on a log scale.

    aim and near are shares of the target, 0 < aim <= near."""
    target = _positive("target", target)
    aim, near = _positive("aim", aim), _positive("near", near)
    if aim > near:
        raise QuadError(f"aim {aim} must not exceed near {near}")
    if not points:
        raise QuadError("no run to step from")
    v1, f1 = points[-1]
    miss = abs(_positive("frequency", f1) / target - 1)
    if miss <= aim:
        return "measure", float(v1)
    v = secant(points, target, gain, lo, hi)
    if len(points) >= 2 and miss <= near:
        return "measure", v
    if any(abs(v - p[0]) < 1e-6 for p in points):
        best = min(points, key=lambda p: abs(math.log(_positive("frequency", p[1]) / target)))
        return "clipped", float(best[0])
    return "run", v


def _positive(name, x):
    try:
        x = float(x)
    except (TypeError, ValueError) as exc:
        raise QuadError(f"{name} is not a number: {x!r}") from exc
    if not (math.isfinite(x) and x > 0):
        raise QuadError(f"{name} must be a positive number, not {x}")
    return x
