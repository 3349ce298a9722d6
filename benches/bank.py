#!/usr/bin/env python3
"""Bank bench: the step of each band bit at vctl = 0, a short row that a
slip in the band bank moves.

A signoff command bench, one ngspice process a corner: codes 0, 1, 2, 4, 8,
16 and 31 at vctl = 0, the ring loaded as on the ring bench (hipq_qbuf, the
divider's clock input and the lane loads on every phase; control and band
pins through kit poly) and built by the ring bench's own deck functions.
Each code runs one transient from a differential state: DRIFT for the off
capacitors' switch nodes to settle, then CYCLES cycles measured at ck0
(ring bench, docstring). The schedule is the ring bench's nominal shape at
tt, widened by WIDE both ways (0.45 to 2.2 x), so that it holds at every
process corner and for a bank whose bits have slipped by a half.

Figures (hipq.ringmath.bit_steps does the arithmetic):
  bit_weight_err_pct  the largest deviation of a bit's measured step,
                      log(f(2^k) / f(0)), from its share of the whole span,
                      2^k / 31 x log(f(31) / f(0)), as a percent of that share
  bitK_err_pct        each bit's own deviation, signed (K = 0 to 4)
  bank_f0_mhz, bank_f31_mhz  the span's ends at vctl = 0
"""
import sys
import time
from pathlib import Path

# signoff runs this file as a script from the project's root: find hipq
# and the ring bench there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from hipq import benchlib as bl  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import ringmath as rm  # noqa: E402
from hipq import spice  # noqa: E402

WIDE = 2.2


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def build(c):
    plan = {}
    est = lambda b: ring.geometric(b, ring.F_NOM[0], ring.F_NOM[31])   # noqa: E731
    ctl, first = ring.sweep_runs(c, rm.BANK_CODES, est, (0.0,), WIDE, WIDE, plan)
    deck = (ring.circuit(c, "sweep", first) + ".control\n"
            + "\n".join(ring.header() + ctl + ["quit"]) + "\n.endc\n.end\n")
    return deck, plan


def main():
    t0 = time.time()
    c = bl.corner()
    log(f"bank bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
    f = ring.run_plan(c, "bank", *build(c))
    mhz = {}
    for (_, band, _), x in f.items():
        if x is None:
            raise bl.BenchError(f"band {band} does not oscillate at vctl = 0")
        mhz[band] = x / 1e6
    steps = rm.bit_steps(mhz)
    worst = rm.bit_weight_err_pct(mhz)
    for b in rm.BANK_CODES:
        log(f"band {b:2d}: {mhz[b]:8.2f} MHz")
    for k, e in steps.items():
        log(f"bit {k}: step {mhz[2 ** k] / mhz[0]:.4f} x, {e:+.1f} % of its share")
    log(f"total {time.time() - t0:.0f} s")
    print(f"bit_weight_err_pct = {worst:.2f}")
    for k, e in steps.items():
        print(f"bit{k}_err_pct = {e:.2f}")
    print(f"bank_f0_mhz = {mhz[0]:.1f}")
    print(f"bank_f31_mhz = {mhz[31]:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError, rm.RingMathError) as exc:
        log(f"bank bench failed: {exc}")
        sys.exit(1)
