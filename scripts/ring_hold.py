#!/usr/bin/env python3
"""How long the ring bench must hold a point after a control step.

One band of hipq_ring, loaded as on the ring bench (benches/ring.py's
circuit), is stepped through the bench's points in the bench's order with
long holds: HOLD from the start to the first point and HOLD after each
step's ramp. Each point's frequency over the bench's CYCLES cycles, started
at the first rising edge d after the ramp's end, is compared with the same
over the hold's last CYCLES cycles; the bias line vbp is read at the same
delays against its value at the hold's end.

    python3 scripts/ring_hold.py RUN_DIR BAND [HOLD_NS]

RUN_DIR is a ring bench run's corner folder (for example
build/sim-ring-tt/spec/ring/tt): its header.spice and cells.spice are
simulated, its ring_table.csv gives bands 0 and 31 at vctl = 0 (the
schedule, as the bench's calibration gives it), and the run's ngspice init
(RUN_DIR/../../../spice, which sets hsa compatibility) is used. The deck and
its waveform go to build/ring_hold/CORNER_BAND/. One line a point: the
error in percent at each delay in DELAYS (ns; for the first point, after
the start), and vbp's residual in mV at 2, 4 and 8 ns.
"""
import csv
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import ring  # noqa: E402
from hipq import measure as ms  # noqa: E402

DELAYS = (2, 4, 5, 6, 7, 8, 10, 12, 16, 20)         # ns after the ramp's end


def hold_errors(t, v, level, step_end, hold_end, delays, cycles):
    """Percent error, for each delay d (s) in delays, of the frequency over
    `cycles` cycles from step_end + d against the frequency over the last
    `cycles` cycles before hold_end. Every window must end by hold_end."""
    rises = ms.crossings(t, v, level, "rise")
    last = rises[rises <= hold_end][-(cycles + 1):]
    if len(last) < cycles + 1:
        raise ms.MeasureError(f"fewer than {cycles} cycles before {hold_end:.4g} s")
    f_ref = cycles / (last[-1] - last[0])
    out = []
    for d in delays:
        e = rises[rises >= step_end + d][:cycles + 1]
        if len(e) < cycles + 1 or e[-1] > hold_end:
            raise ms.MeasureError(f"a window {d:.3g} s after {step_end:.4g} s runs past "
                                  f"the hold's end at {hold_end:.4g} s")
        out.append(100 * (cycles / (e[-1] - e[0]) / f_ref - 1))
    return f_ref, out


def centre(table, band):
    """A band's frequency at vctl = 0 (Hz) from a ring_table.csv's text."""
    for row in csv.DictReader(table.splitlines()):
        if int(row["band"]) == band and float(row["vctl"]) == 0.0:
            if not row["mhz"]:
                break
            return float(row["mhz"]) * 1e6
    raise ms.MeasureError(f"ring_table.csv has no frequency for band {band} at vctl = 0")


def long_holds(f0, vdd, hold):
    """(tmax, tstop, points, pwl_p, pwl_n): the bench's order with `hold`
    after the start and after each ramp; points are (vctl, ramp end, hold
    end)."""
    tmax = ring.timeline(f0, vdd, ring.ORDER, ring.SAFE_UP, ring.SAFE_DN)[0]
    t, prev = hold, ring.ORDER[0]
    p0, n0 = ring.vc_pair(prev, vdd)
    pp, pn = [(0.0, p0)], [(0.0, n0)]
    points = [(prev, 0.0, t)]
    for v in ring.ORDER[1:]:
        t_end = ring.ramp(prev, v, vdd, t, pp, pn)
        points.append((v, t_end, t_end + hold))
        t = t_end + hold
        prev = v
    return tmax, t, points, pp, pn


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__)
    run, band = Path(sys.argv[1]).resolve(), int(sys.argv[2])
    hold = float(sys.argv[3]) * 1e-9 if len(sys.argv) == 4 else 60e-9
    header = (run / "header.spice").read_text()
    m = re.search(r"^\.param vdd=([0-9.]+)", header, re.M)
    if not m:
        sys.exit(f"{run}/header.spice sets no vdd")
    vdd = float(m.group(1))
    table = (run / "ring_table.csv").read_text()
    f0 = ring.geometric(band, centre(table, 0), centre(table, 31))
    out = ROOT / "build" / "ring_hold" / f"{run.name}_{band}"
    out.mkdir(parents=True, exist_ok=True)
    c = {"header": str(run / "header.spice"), "netlist": str(run / "cells.spice"),
         "dir": out, "vdd": vdd, "name": run.name}
    tmax, tstop, points, pp, pn = long_holds(f0, vdd, hold)
    deck = (ring.circuit(c, "sweep", (pp, pn)) + ".save v(xring.vbp)\n.control\n"
            + "\n".join(ring.header() + ring.band_alters(band, vdd, False) + [
                f"tran {tmax:.4g} {tstop * 1.001:.6g} 0 {tmax:.4g}",
                f"wrdata {out}/hold.txt v(ck0) v(xring.vbp)", "quit"])
            + "\n.endc\n.end\n")
    (out / "hold.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(run.parents[2] / "spice"))
    subprocess.run(["ngspice", "-b", str(out / "hold.sp"), "-o", str(out / "hold.log")],
                   cwd=out, env=env, check=True)
    w = ms.read_wrdata(out / "hold.txt")
    t, ck, vb = w["time"], w["v(ck0)"], w["v(xring.vbp)"]
    print(f"{run.name} band {band}: hold {hold * 1e9:.0f} ns, error in % of the "
          f"{ring.CYCLES:.0f}-cycle window d ns after the ramp's end; vbp in mV")
    print("vctl      MHz  " + " ".join(f"{d:>7d}" for d in DELAYS) + "   vbp at 2, 4, 8 ns")
    for v, t_end, t_hold in points:
        f_ref, err = hold_errors(t, ck, vdd / 2, t_end, t_hold,
                                 [d * 1e-9 for d in DELAYS], int(ring.CYCLES))
        vb_end = np.interp(t_hold, t, vb)
        res = [1e3 * (np.interp(t_end + d * 1e-9, t, vb) - vb_end) for d in (2, 4, 8)]
        print(f"{v:+.1f} {f_ref / 1e6:9.3f}  " + " ".join(f"{e:+7.3f}" for e in err)
              + "   " + " ".join(f"{x:+.2f}" for x in res))


if __name__ == "__main__":
    main()
