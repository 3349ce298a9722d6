#!/usr/bin/env python3
"""Loop calculator for the HIPQ charge-pump PLL (continuous-time, linear).

Third-order type-II loop with a differential filter. Each side's pump current
I drives its own filter, R in series with C1 and C2 beside them, all to vss:

    Z(s) = (R + 1/(s C1)) || 1/(s C2)

and vctl = vcp - vcn moves by 2 x I x Z, so with the PFD's gain 2 I / 2 pi
(A/rad referred to one side), the oscillator's 2 pi Kvco / s and the divider:

    L(s) = (2 I / 2 pi) Z(s) (2 pi Kvco / s) / N
    H(s) = L / (1 + L)            reference phase to output phase / N
    E(s) = 1 / (1 + L)            phase error at the PFD

Printed per loop gain (a factor on I x Kvco; R and the capacitors held):
crossover |L| = 1, phase margin, the -3 dB bandwidth and the peaking of H,
and the time a phase step takes to settle within a band at the PFD. The
filter's zero is 1 / (2 pi R C1), its pole (C1 + C2) / (2 pi R C1 C2).
C2 = 0 gives the second-order loop. The model holds while the crossover is
well below f_ref (the pump acts once a reference cycle); f_ref / crossover is
printed for that reason.

Defaults are the loop values of the HIPQ integration notes (section "Loop
values"): I 28.6 uA a side, R 28.5 kOhm, C1 26 pF, C2 0.87 pF, Kvco 80 MHz/V
of vctl, N 16, f_ref 50 MHz; gains 0.66, 1 and 1.58, the spread that the
architecture allows over bands and corners.

    python3 scripts/loopcalc.py
    python3 scripts/loopcalc.py --r 29.5k --gain 0.66 1 1.58
"""
import argparse
import math
import re
import sys
from dataclasses import dataclass

import numpy as np

SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
      "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg]?)\s*$",
                    re.I)


class LoopError(ValueError):
    """A loop that cannot be computed: a garbled or out-of-range value."""


def parse_value(text):
    """A positive number with an optional SI suffix ('28.6u', '28.5k', '0.87p')."""
    match = NUMBER.match(str(text))
    if not match:
        raise LoopError(f"not a number: {text!r}")
    value = float(match.group(1)) * SI[match.group(2).lower()]
    if not math.isfinite(value):
        raise LoopError(f"not finite: {text!r}")
    return value


@dataclass(frozen=True)
class Loop:
    icp: float    # pump current a side, A
    r: float      # filter resistor a side, Ohm
    c1: float     # series capacitor a side, F
    c2: float     # shunt capacitor a side, F (0: second-order loop)
    kvco: float   # Hz per volt of vctl
    n: int        # divide ratio
    fref: float   # reference, Hz
    gain: float = 1.0  # factor on I x Kvco

    def __post_init__(self):
        for name in ("icp", "r", "c1", "kvco", "fref", "gain"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"{name} must be a positive number, not {value!r}")
        if not (isinstance(self.c2, (int, float)) and math.isfinite(self.c2) and self.c2 >= 0):
            raise LoopError(f"c2 must be zero or positive, not {self.c2!r}")
        if isinstance(self.n, bool) or not isinstance(self.n, int) or self.n < 1:
            raise LoopError(f"n must be a whole number of at least 1, not {self.n!r}")

    @property
    def k(self):
        """2 I Kvco / N, the loop's gain factor in front of Z(s) / s."""
        return 2.0 * self.gain * self.icp * self.kvco / self.n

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
    """Highest frequency at which |H| is still 1/sqrt(2)."""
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


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--icp", default="28.6u", help="pump current a side, A")
    ap.add_argument("--r", default="28.5k", help="filter R a side, Ohm")
    ap.add_argument("--c1", default="26p", help="filter C1 a side, F")
    ap.add_argument("--c2", default="0.87p", help="filter C2 a side, F (0: none)")
    ap.add_argument("--kvco", default="80meg", help="Hz per volt of vctl")
    ap.add_argument("--n", default="16", help="divide ratio")
    ap.add_argument("--fref", default="50meg", help="reference, Hz")
    ap.add_argument("--gain", nargs="+", default=["0.66", "1", "1.58"],
                    help="factors on I x Kvco")
    args = ap.parse_args(argv)
    try:
        n = parse_value(args.n)
        if n != int(n):
            raise LoopError(f"n must be a whole number, not {args.n!r}")
        c2 = parse_value(args.c2)
        base = dict(icp=parse_value(args.icp), r=parse_value(args.r),
                    c1=parse_value(args.c1), c2=c2, kvco=parse_value(args.kvco),
                    n=int(n), fref=parse_value(args.fref))
        loops = [Loop(**base, gain=parse_value(g)) for g in args.gain]
        rows = [figures(loop) for loop in loops]
    except LoopError as err:
        print(f"loopcalc: {err}", file=sys.stderr)
        return 2
    first = loops[0]
    print(f"loop: I {first.icp * 1e6:.4g} uA a side, R {first.r / 1e3:.4g} kOhm, "
          f"C1 {first.c1 * 1e12:.4g} pF, C2 {first.c2 * 1e12:.4g} pF, "
          f"Kvco {first.kvco / 1e6:.4g} MHz/V, N {first.n}, f_ref {first.fref / 1e6:.4g} MHz")
    print(f"filter: zero {first.zero_hz() / 1e6:.4g} MHz, pole {first.pole_hz() / 1e6:.4g} MHz")
    print("settling: a 2 ns phase step to within 30 ps at the PFD, continuous-time")
    print(f"{'gain':>6} {'fc MHz':>8} {'margin deg':>10} {'bw MHz':>8} "
          f"{'peak dB':>8} {'settle us':>9} {'fref/fc':>8}")
    for loop, row in zip(loops, rows):
        print(f"{loop.gain:6.3g} {row['crossover_mhz']:8.3f} {row['margin_deg']:10.1f} "
              f"{row['bandwidth_mhz']:8.3f} {row['peaking_db']:8.2f} "
              f"{row['settle_us']:9.2f} {row['fref_over_fc']:8.1f}")
    if len(rows) > 1:
        w = spread(rows)
        print(f"over the gains: bandwidth {w['bandwidth_min_mhz']:.3f} to "
              f"{w['bandwidth_max_mhz']:.3f} MHz, peaking at most {w['peaking_max_db']:.2f} dB, "
              f"margin at least {w['margin_min_deg']:.1f} deg, "
              f"settling at most {w['settle_max_us']:.2f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
