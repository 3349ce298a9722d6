"""HIPQ's loop arithmetic: the linear loop, local Kvco, and the bands that
calibration can choose.

The loop (continuous-time, linear). A third-order type-II charge-pump loop
with a differential filter: each side's pump current I drives its own filter,
R in series with C1 and C2 beside them, all to vss,

    Z(s) = (R + 1/(s C1)) || 1/(s C2),

and vctl = vcp - vcn moves by 2 x I x Z, so with the PFD's 1/(2 pi) per
radian, the oscillator's 2 pi Kvco / s and the divider,

    L(s) = 2 I Z(s) Kvco / (N s)       open loop (HIPQ integration notes,
                                        "Loop values": gain 2 I R Kvco / N)
    H(s) = L / (1 + L)                 reference phase to output phase / N
    E(s) = 1 / (1 + L)                 phase error at the PFD

The -3 dB bandwidth is the highest frequency at which |H| is still
1/sqrt(2); peaking is the largest |H| in dB. The model holds while the
crossover lies well below f_ref (the pump acts once a reference cycle).

Local Kvco. A band's table is its measured (vctl, frequency) points, vctl
rising; the local Kvco at a target is the slope of the segment that holds
the target frequency (the lock point), in Hz per volt of vctl.

Calibration (HIPQ architecture, "Logic"). The search makes five binary
steps from code 16: each holds vctl at 0, counts fb over W reference cycles
(32 for the first four bits, 64 for the last) and keeps the bit if the count
is below W. The check counts the chosen code at the pre ties 11 and 10
(vctl near -0.8 and +0.8 V; the ladder follows the supply) over 64 cycles
and passes if the two counts bracket W with 2 % to spare on each side
(at most 62 and at least 66); else it moves one code toward the target (up
when the two counts add to less than 2W) and checks once more; else
calibration fails. At the bank's ends, where that move would run past code
0 or 31, the code closes the loop if its counts bracket W (low count at most
W, high at least W), whether the search or the move brought it there; an
end code whose counts do not bracket W fails. A code closed that way locks
if the target lies between its frequencies at the two ties; if not, LOCKING
times out, the logic searches once more, and the same counts can come again,
so it counts here as a way to fail. A count of fb over W reference cycles at
a ring frequency f and ratio N is floor(x) or ceil(x), x = W f / (N f_ref),
depending on where the window falls; calibration can choose every code that
some such sequence of counts leads to.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

F_REF = 50e6
SEARCH_START = 16
SEARCH_WINDOWS = (32, 32, 32, 32, 64)   # W for bits 4..0
CHECK_WINDOW = 64
CHECK_SPARE = 0.02
CODES = range(32)


class LoopError(ValueError):
    """A figure that cannot be formed: a garbled, missing or out-of-range
    value."""


SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
      "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg]?)\s*$",
                    re.I)


def parse_value(text):
    """A number with an optional SI suffix ('28.6u', '28.5k', '0.87p')."""
    match = NUMBER.match(str(text))
    if not match:
        raise LoopError(f"not a number: {text!r}")
    value = float(match.group(1)) * SI[match.group(2).lower()]
    if not math.isfinite(value):
        raise LoopError(f"not finite: {text!r}")
    return value


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be a positive number, not {value!r}")
    return float(value)


# ---------------------------------------------------------------------------
# The linear loop


@dataclass(frozen=True)
class Loop:
    icp: float    # pump current a side, A
    r: float      # filter resistor a side, Ohm
    c1: float     # series capacitor a side, F
    c2: float     # shunt capacitor a side, F (0: second-order loop)
    kvco: float   # Hz per volt of vctl
    n: int        # divide ratio
    fref: float = F_REF   # reference, Hz
    gain: float = 1.0     # factor on I x Kvco

    def __post_init__(self):
        for name in ("icp", "r", "c1", "kvco", "fref", "gain"):
            _positive(name, getattr(self, name))
        if isinstance(self.c2, bool) or not isinstance(self.c2, (int, float)) \
                or not math.isfinite(self.c2) or self.c2 < 0:
            raise LoopError(f"c2 must be zero or positive, not {self.c2!r}")
        if isinstance(self.n, bool) or not isinstance(self.n, int) or self.n < 1:
            raise LoopError(f"n must be a whole number of at least 1, not {self.n!r}")

    @property
    def k(self):
        """2 I Kvco / N, the loop's gain factor in front of Z(s) / s."""
        return 2.0 * self.gain * self.icp * self.kvco / self.n

    @property
    def loop_gain_v(self):
        """2 I R Kvco / N in Hz: the asymptotic crossover times 2 pi."""
        return self.k * self.r

    def z(self, s):
        zs = self.r + 1.0 / (s * self.c1)
        return zs / (1.0 + s * self.c2 * zs)

    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.k * self.z(s) / s

    def closed_loop(self, f):
        lo = self.open_loop(f)
        return lo / (1.0 + lo)

    def zero_hz(self):
        return 1.0 / (2 * math.pi * self.r * self.c1)

    def pole_hz(self):
        if self.c2 == 0:
            return math.inf
        return (self.c1 + self.c2) / (2 * math.pi * self.r * self.c1 * self.c2)


def _bisect(fun, lo, hi, iters=200):
    """Root of fun between lo and hi (fun(lo) > 0 > fun(hi)), on a log scale."""
    if not (fun(lo) > 0 > fun(hi)):
        raise LoopError(f"no crossing between {lo:.3g} and {hi:.3g} Hz")
    for _ in range(iters):
        mid = math.sqrt(lo * hi)
        if fun(mid) > 0:
            lo = mid
        else:
            hi = mid
        if hi / lo - 1 < 1e-12:
            break
    return math.sqrt(lo * hi)


def _span(loop):
    """A frequency span that holds every feature of the loop."""
    fn = math.sqrt(loop.k / loop.c1) / (2 * math.pi)
    fc = loop.k * loop.r / (2 * math.pi)
    mid = max(fn, fc)
    return mid * 1e-4, mid * 1e4


def crossover(loop):
    """|L(f)| = 1; |L| falls monotonically (an RC impedance over s)."""
    lo, hi = _span(loop)
    return _bisect(lambda f: abs(loop.open_loop(f)) - 1.0, lo, hi)


def phase_margin(loop):
    return 180.0 + math.degrees(np.angle(loop.open_loop(crossover(loop))))


def _grid(loop, per_decade=400):
    lo, hi = _span(loop)
    f = np.logspace(math.log10(lo), math.log10(hi), int(8 * per_decade) + 1)
    return f, np.abs(loop.closed_loop(f))


def bandwidth(loop):
    """Highest frequency at which |H| is still 1/sqrt(2), in Hz."""
    f, h = _grid(loop)
    level = 1 / math.sqrt(2)
    above = np.nonzero(h >= level)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise LoopError("no -3 dB point in the span")
    i = above[-1]
    return _bisect(lambda x: abs(loop.closed_loop(x)) - level, f[i], f[i + 1])


def peaking(loop):
    """Largest |H| in dB (0 for a loop without peaking)."""
    f, h = _grid(loop)
    i = int(np.argmax(h))
    lo, hi = f[max(i - 1, 0)], f[min(i + 1, len(f) - 1)]
    for _ in range(100):  # golden-section search for the maximum
        a = hi - (hi - lo) / 1.618033988749895
        b = lo + (hi - lo) / 1.618033988749895
        if abs(loop.closed_loop(a)) > abs(loop.closed_loop(b)):
            hi = b
        else:
            lo = a
    return max(0.0, 20 * math.log10(max(abs(loop.closed_loop(0.5 * (lo + hi))), h[i])))


def step_error(loop, t, step=1.0):
    """Phase error at the PFD after a phase step, e(t) = L^-1[step E(s)/s].

    E(s)/s = s Ct (1 + s R Cs) / (s^2 Ct (1 + s R Cs) + k (1 + s R C1)) with
    Ct = C1 + C2 and Cs = C1 C2 / Ct, summed over its poles (all simple).
    """
    ct = loop.c1 + loop.c2
    cs = loop.c1 * loop.c2 / ct
    num = np.array([ct * loop.r * cs, ct, 0.0])
    den = np.array([ct * loop.r * cs, ct, loop.k * loop.r * loop.c1, loop.k])
    if loop.c2 == 0:
        num, den = num[1:], den[1:]
    poles = np.roots(den)
    dden = np.polyder(den)
    t = np.asarray(t, dtype=float)
    e = np.zeros_like(t, dtype=complex)
    for p in poles:
        e += np.polyval(num, p) / np.polyval(dden, p) * np.exp(p * t)
    return step * e.real


def settling(loop, step=2e-9, band=30e-12):
    """Time after which a phase step stays within +-band at the PFD."""
    tau = 1.0 / (2 * math.pi * crossover(loop))
    t = np.linspace(0.0, 200 * tau, 200001)
    e = step_error(loop, t, step)
    out = np.nonzero(np.abs(e) > band)[0]
    if len(out) == 0:
        return 0.0
    if out[-1] == len(t) - 1:
        raise LoopError("the step does not settle in the span")
    return float(t[out[-1] + 1])


def figures(loop):
    return {
        "crossover_mhz": crossover(loop) / 1e6,
        "margin_deg": phase_margin(loop),
        "bandwidth_mhz": bandwidth(loop) / 1e6,
        "peaking_db": peaking(loop),
        "settle_us": settling(loop) / 1e-6,
        "fref_over_fc": loop.fref / crossover(loop),
    }


def spread(rows):
    """Worst of a set of rows: least and largest bandwidth, largest peaking,
    least margin, longest settling."""
    if not rows:
        raise LoopError("no rows")
    bw = [r["bandwidth_mhz"] for r in rows]
    return {
        "bandwidth_min_mhz": min(bw),
        "bandwidth_max_mhz": max(bw),
        "peaking_max_db": max(r["peaking_db"] for r in rows),
        "margin_min_deg": min(r["margin_deg"] for r in rows),
        "settle_max_us": max(r["settle_us"] for r in rows),
    }


# ---------------------------------------------------------------------------
# A band's table


def band_table(points):
    """A band's (vctl, Hz) points as two arrays, vctl strictly rising and
    every frequency positive and finite; at least two points."""
    try:
        pts = [(float(v), float(f)) for v, f in points]
    except (TypeError, ValueError) as exc:
        raise LoopError(f"not a list of (vctl, frequency) pairs: {points!r}") from exc
    if len(pts) < 2:
        raise LoopError("a band's table needs at least two points")
    pts.sort()
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(f > 0)):
        raise LoopError(f"a point is not finite or not positive: {pts}")
    if np.any(np.diff(v) <= 0):
        raise LoopError(f"two points at one vctl: {pts}")
    return v, f


def lock_point(points, f_target):
    """(vctl, local Kvco in Hz/V) where the band's table reaches f_target:
    the segment holding f_target, its slope and the vctl interpolated on it.
    The table must rise; a target outside its span raises LoopError."""
    v, f = band_table(points)
    f_target = _positive("f_target", f_target)
    if np.any(np.diff(f) <= 0):
        raise LoopError(f"the band's frequency does not rise with vctl: {list(zip(v, f))}")
    if not (f[0] <= f_target <= f[-1]):
        raise LoopError(f"{f_target / 1e6:.3f} MHz lies outside the band's "
                        f"{f[0] / 1e6:.3f} to {f[-1] / 1e6:.3f} MHz")
    i = int(np.searchsorted(f, f_target, side="left"))
    i = min(max(i, 1), len(f) - 1)
    slope = (f[i] - f[i - 1]) / (v[i] - v[i - 1])
    vctl = v[i - 1] + (f_target - f[i - 1]) / slope
    return float(vctl), float(slope)


def local_kvco(points, f_target):
    """The band's local Kvco (Hz per volt of vctl) at its lock point."""
    return lock_point(points, f_target)[1]


def freq_at(points, vctl, extrapolate=False):
    """The table's frequency at vctl, linear between points. Outside the
    table it raises LoopError, or with extrapolate continues the end
    segment's line (as the model does)."""
    v, f = band_table(points)
    vctl = float(vctl)
    if v[0] - 1e-12 <= vctl <= v[-1] + 1e-12:
        return float(np.interp(vctl, v, f))
    if not extrapolate:
        raise LoopError(f"vctl {vctl:+.4f} V lies outside the table's "
                        f"{v[0]:+.2f} to {v[-1]:+.2f} V")
    i = 0 if vctl < v[0] else len(v) - 2
    return float(f[i] + (vctl - v[i]) * (f[i + 1] - f[i]) / (v[i + 1] - v[i]))


# ---------------------------------------------------------------------------
# Calibration


def counts(f_ring, n, window, fref=F_REF):
    """The counts of fb over `window` reference cycles that a ring at f_ring
    divided by n can give: floor and ceil of window f_ring / (n fref)."""
    f_ring = _positive("f_ring", f_ring)
    x = window * f_ring / (n * fref)
    return sorted({math.floor(x), math.ceil(x)})


def search_results(f_zero, n, fref=F_REF):
    """Every code that the five-step search can end on for ratio n.

    f_zero(code) gives the ring's frequency at vctl = 0 (Hz); it may raise
    KeyError for a code not measured, which is passed on so that a caller
    can measure it. Returns (codes, visited): the set of final codes and the
    set of codes whose frequency the search needs.
    """
    finals, visited = set(), set()

    def step(code, bit):
        if bit < 0:
            finals.add(code)
            return
        trial = code | (1 << bit)
        visited.add(trial)
        window = SEARCH_WINDOWS[4 - bit]
        # keep the bit while the count is below W (the ring is slower)
        for keep in sorted({k < window for k in counts(f_zero(trial), n, window, fref)}):
            step(trial if keep else code, bit - 1)

    step(0, 4)            # the first trial is code 16: bit 4 on an empty code
    return finals, visited


def _check_outcomes(f_lo, f_hi, code, n, fref=F_REF):
    """Possible outcomes of one check of `code`, from the counts at the two
    ties (ring at f_lo and f_hi, Hz): 'pass', 'up' or 'down' (a move to the
    next code), 'end' (an end code whose counts bracket W closes although a
    margin is short) or 'fail' (an end code whose counts do not). Returns
    {outcome: [(low count, high count), ...]}."""
    w = CHECK_WINDOW
    out = {}
    for klo in counts(f_lo, n, w, fref):
        for khi in counts(f_hi, n, w, fref):
            if klo < w * (1 - CHECK_SPARE) and khi > w * (1 + CHECK_SPARE):
                outcome = "pass"
            else:
                move = "up" if klo + khi < 2 * w else "down"
                if code + (1 if move == "up" else -1) in CODES:
                    outcome = move
                else:
                    outcome = "end" if klo <= w <= khi else "fail"
            out.setdefault(outcome, []).append((klo, khi))
    return out


def _counts_text(pairs):
    return " or ".join(f"{lo} and {hi}" for lo, hi in pairs)


def check_results(f_end, code, n, fref=F_REF, why=None):
    """The codes that the check can settle on from the search's `code`, and
    whether it can fail. f_end(code) gives the ring's frequencies (Hz) at the
    two ties, low first, and may raise KeyError for a code not measured.
    With a list `why`, each way to fail is appended to it as a sentence.

    Returns (chosen, can_fail, checked): chosen codes, True if some sequence
    of counts ends in calibration failure (an end code closed whose ties do
    not hold the target included), and the codes checked.
    """
    chosen, checked = set(), {code}
    can_fail = False
    target = n * fref
    w = CHECK_WINDOW

    def fail(text):
        nonlocal can_fail
        can_fail = True
        if why is not None:
            why.append(text)

    def settle(c, outcome, pairs, path):
        """pass, end or fail: the check ends on code c; False for a move."""
        if outcome == "pass":
            chosen.add(c)
        elif outcome == "end":
            f_lo, f_hi = f_end(c)
            if f_lo <= target <= f_hi:
                chosen.add(c)
            else:
                fail(f"{path}: end code {c} counts {_counts_text(pairs)} of {w} and closes, "
                     f"but its ties reach {f_lo / 1e6:.2f} to {f_hi / 1e6:.2f} MHz against "
                     f"{target / 1e6:.2f}: LOCKING times out")
        elif outcome == "fail":
            fail(f"{path}: end code {c} counts {_counts_text(pairs)} of {w}, "
                 f"which do not bracket {w}, and there is no code beyond it")
        else:
            return False
        return True

    for first, pairs in sorted(_check_outcomes(*f_end(code), code, n, fref).items()):
        path = f"search on {code}"
        if settle(code, first, pairs, path):
            continue
        nxt = code + (1 if first == "up" else -1)
        checked.add(nxt)
        path += f", counts {_counts_text(pairs)}, moved {first} to {nxt}"
        for second, pairs2 in sorted(_check_outcomes(*f_end(nxt), nxt, n, fref).items()):
            if not settle(nxt, second, pairs2, path):
                fail(f"{path}: counts {_counts_text(pairs2)} of {w} ask for a second move")
    return chosen, can_fail, checked


def calibration_choices(f_zero, f_end, n, fref=F_REF, why=None):
    """Every code calibration can choose for ratio n: search then check.

    Returns (chosen, can_fail, needed): the codes, whether some sequence of
    counts leads to calibration failure, and every code whose frequency the
    search and the check read. With a list `why`, each way to fail is
    appended to it.
    """
    finals, needed = search_results(f_zero, n, fref)
    chosen, can_fail = set(), False
    for code in sorted(finals):
        c, fail, checked = check_results(f_end, code, n, fref, why)
        chosen |= c
        can_fail |= fail
        needed |= checked
    return chosen, can_fail, needed
