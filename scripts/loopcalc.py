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

The arithmetic lives in hipq/loopgain.py, which the model bench uses too;
this script is its command line.

Defaults are the loop values of the HIPQ integration notes (section "Loop
values"): I 28.6 uA a side, R 28.5 kOhm, C1 26 pF, C2 0.87 pF, Kvco 80 MHz/V
of vctl, N 16, f_ref 50 MHz; gains 0.66, 1 and 1.58, the spread that the
architecture allows over bands and corners.

    python3 scripts/loopcalc.py
    python3 scripts/loopcalc.py --r 29.5k --gain 0.66 1 1.58
"""
import argparse
import sys
from pathlib import Path

# run as a script from anywhere: find the hipq package beside scripts/
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq.loopgain import (Loop, LoopError, bandwidth, crossover,  # noqa: E402,F401
                           figures, parse_value, peaking, phase_margin,
                           settling, spread, step_error)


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
