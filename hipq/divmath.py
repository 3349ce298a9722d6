"""The divider's count check: do fb's rising edges come every N clock
periods, and does the first come N clock cycles after rstn rises?

Edges are rising crossings (seconds) of the clock at the divider's input and
of fb, both at half the supply. The clock period T is the median spacing of
the clock's edges after the release.

- Latency: the first fb edge after the release must come after the Nth
  clock edge that follows the release and before the (N+1)th; the divider's
  own delay from its clock edge to fb must therefore stay under one clock
  period, which the loop needs at the top frequency anyway.
- Periods: every spacing of consecutive fb edges after the first must equal
  N x T within tol x T (a quarter of a period by default).
- Missing edges: a divider that stops, or skips, leaves fewer periods than
  the record holds; each one missing is an error too.

count_errors() returns the number of wrong or missing items (0 is right) and
raises DivMathError on input it cannot judge: edge lists that are not
increasing finite numbers, an irregular clock, a record too short to hold the
first fb edge and two periods.
"""

from __future__ import annotations

import math

import numpy as np


class DivMathError(ValueError):
    """Edge data that the count check cannot judge."""


def _edges(name, e):
    try:
        e = np.asarray(e, dtype=float)
    except (TypeError, ValueError) as exc:
        raise DivMathError(f"{name}: not a list of numbers: {exc}") from exc
    if e.ndim != 1:
        raise DivMathError(f"{name}: edge times must be one-dimensional")
    if not np.all(np.isfinite(e)):
        raise DivMathError(f"{name}: NaN or infinity in the edge times")
    if e.size > 1 and not np.all(np.diff(e) > 0):
        raise DivMathError(f"{name}: edge times not strictly increasing")
    return e


def clock_period(clk_rise, t_release):
    """Median period (s) of the clock's edges after the release; the clock
    must be regular (every period within 5 % of the median)."""
    ck = _edges("clock", clk_rise)
    ck = ck[ck > t_release]
    if ck.size < 3:
        raise DivMathError(f"{ck.size} clock edges after the release")
    d = np.diff(ck)
    t = float(np.median(d))
    if np.any(np.abs(d - t) > 0.05 * t):
        raise DivMathError("clock periods differ by more than 5 % of the median")
    return t


def count_errors(clk_rise, fb_rise, t_release, n, t_end, tol=0.25):
    """Wrong or missing fb items at division ratio n (see the module's text).

    clk_rise, fb_rise: rising edge times (s); t_release: when rstn crossed
    half the supply going up; t_end: the end of the record (s).
    """
    if isinstance(n, bool) or int(n) != n or n < 2:
        raise DivMathError(f"n must be a whole number >= 2, not {n}")
    n = int(n)
    for name, x in (("t_release", t_release), ("t_end", t_end), ("tol", tol)):
        if not math.isfinite(float(x)):
            raise DivMathError(f"{name} is not finite")
    if not 0 < tol < 0.5:
        raise DivMathError(f"tol must be between 0 and 0.5 of a period, not {tol}")
    ck = _edges("clock", clk_rise)
    fb = _edges("fb", fb_rise)
    t = clock_period(ck, t_release)
    ck = ck[ck > t_release]
    fb = fb[fb > t_release]
    if ck.size < n + 1 or t_end < ck[n - 1] + (2 * n + 1) * t:
        raise DivMathError(
            f"record too short: it must hold the first fb edge and two periods of {n} clocks")
    if fb.size and fb[-1] > t_end:
        raise DivMathError("an fb edge lies past the end of the record")

    errors = 0
    # latency: between the Nth and the (N+1)th clock edge after the release
    if fb.size == 0 or not (ck[n - 1] < fb[0] < ck[n]):
        errors += 1
    if fb.size == 0:
        first = ck[n - 1]
        periods = np.empty(0)
    else:
        first = fb[0]
        periods = np.diff(fb)
    errors += int(np.count_nonzero(np.abs(periods - n * t) > tol * t))
    # periods whose closing edge is due at least tol x T before the end
    expected = int(math.floor((t_end - first - tol * t) / (n * t)))
    errors += max(0, expected - periods.size)
    return errors


def edge_delays(clk_rise, fb_rise):
    """The divider's delay at each fb edge (s): the time from the latest
    clock edge at or before it to the fb edge, both rising crossings at half
    the supply. A delay longer than one clock period reads as its remainder,
    so it is judged together with count_errors' latency check. Raises
    DivMathError for garbled edge lists, an fb edge before the first clock
    edge, or no fb edge at all."""
    ck = _edges("clock", clk_rise)
    fb = _edges("fb", fb_rise)
    if fb.size == 0:
        raise DivMathError("no fb edge")
    if ck.size == 0 or fb[0] < ck[0]:
        raise DivMathError("an fb edge comes before the first clock edge")
    k = np.searchsorted(ck, fb, side="right") - 1
    return fb - ck[k]
