#!/usr/bin/env python3
"""Ring bench: hipq_ring's 32 bands over the control window and out to both
rails, and its start-up, with hipq_qbuf and the lane loads on every phase.

A signoff command bench, one ngspice process a corner. The process runs
three circuits in turn, the same cells in each:
  sweep  every band at vctl = -1.8, -0.8, -0.4, 0, +0.4, +0.8, +1.8 V,
         started from a differential state (cell 1 high on one side);
  cm     every band at vctl = 0, started from the common-mode state that a
         two-stage ring can hold (cell 1's outputs both high, cell 2's both
         low; 1 mV apart, as noise would leave them), then released;
  ramp   bands 0, 8, 15, 16, 24 and 31 at vctl = 0, the supplies, the band
         pins and the control rising together from 0 over 1 us (steps
         follow the edges; then the frequency is checked).
vcp and vcn come from sources through 5 kOhm of kit poly onto 2 pF of kit
MIM each (the pump and filter in the loop), the band bits through 1 kOhm of
kit poly. The window points sit on the supply's midpoint (the pump's CMFB
holds vdda/2): vcp = vdd/2 + vctl/2, vcn = vdd/2 - vctl/2; the rail points
put vcp and vcn at 0 and the supply.

The frequency is measured at ck0 over at least 8 cycles after at least 2
cycles of settling, with at most 1/50 of a cycle a step (trap). Each
point's step and length come from a schedule (an estimate of the band's
frequency, widened by SAFE_UP up and SAFE down); a point that runs faster than the
schedule allows for 50 steps a cycle, or oscillates too slowly for 8 cycles
in its window, stops the bench (exit 1), and so does a band with no
oscillation inside the window, where no span can be formed. Fewer than 3
rising edges at ck0 after the settling time reads as no oscillation.

Figures (hipq.ringmath does the arithmetic):
  fmin_mhz      band 0's lowest frequency in the window
  fmax_mhz      band 31's highest frequency in the window
  overlap_pct   least overlap of adjacent codes, in percent
  rail_stalls   bands that stall or fold back anywhere out to the rails
  start_fails   bands that do not oscillate after the common-mode start or
                the supply ramp (within 5 % of their swept frequency)
  kvco_min, kvco_max  least and greatest Kvco/f per volt at vctl = 0
                (from the -0.4 and +0.4 V points)
It writes ring_table.csv (band, vctl, MHz) and a summary to stderr.
"""
import os
import sys
import time
from pathlib import Path

# signoff runs this file as a script from the project's root: find hipq there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq import benchlib as bl  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import ringmath as rm  # noqa: E402
from hipq import spice  # noqa: E402

BANDS = range(32)
VCTL = rm.RAIL_SWEEP                  # -1.8 ... +1.8 V; the rails are the ends
STEPS = 50                            # steps a cycle, at the fastest the schedule allows
SAFE = 1.5                            # the schedule holds down to 1/SAFE of its estimate
SAFE_UP = 1.6                         # and up to SAFE_UP x it (a slipped bank runs off by 30 %)
SETTLE = 2                            # cycles before the window, at the slowest the schedule allows
CYCLES = 9                            # cycles in the window, at the slowest the schedule allows
MIN_CYCLES = 8
START_CYCLES = 12                     # cycles run after a common-mode start (it starts within 2)
START_TOL = 0.05                      # a started ring within 5 % of its swept frequency
RAMP = 1e-6                           # supply ramp
RAMP_DELAY = 5e-9
# The ramp runs at the bands where the inverters are weakest and strongest
# against the latch (0, 31), at the carry (15, 16) and between them: each
# ramp costs as much as 20 swept points. The common-mode start, the state
# a ramp could leave behind, runs at every band.
RAMP_BANDS = (0, 8, 15, 16, 24, 31)
RAMP_STEP = RAMP / 2000                # the ramp's longest step: the steps follow the edges

# The schedule's estimate: band 0 near 305 MHz at vctl = 0 on tt, 4.9 % a
# code, Kvco/f 0.1 per volt; ss_hot and ff_cold run near 0.66 and 1.5 of tt
# (keyed by process; SAFE covers the supply and temperature around them).
F0 = 305e6
STEP = 1.049
KVCO = 0.1
PROCESS = {"tt": 1.0, "ss": 0.66, "ff": 1.5}


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def f_estimate(band, vctl, process):
    v = max(-0.8, min(0.8, vctl))
    rail = 1.0 if abs(vctl) < 1.0 else (1.04 if vctl > 0 else 0.99)
    return F0 * STEP ** band * (1 + KVCO * v) * rail * PROCESS[process]


def schedule(f_est, cycles):
    """(tmax, tstop, tfrom): 50 steps a cycle up to SAFE_UP x f_est, and
    SETTLE + cycles cycles down to f_est / SAFE."""
    tmax = 1.0 / (STEPS * SAFE_UP * f_est)
    tfrom = SETTLE * SAFE / f_est
    tstop = tfrom + cycles * SAFE / f_est
    return tmax, tstop, tfrom


def control_pins(vdd, ramp):
    """vcp, vcn: a source through 5 kOhm of kit poly (res_high_po 0.35 um
    wide, 5 squares) onto 2 pF of kit MIM; with ramp, the sources rise with
    the supply."""
    out = []
    for node in ("vcp", "vcn"):
        v = vdd / 2
        src = (f"pwl(0 0 {RAMP_DELAY:.4g} 0 {RAMP_DELAY + RAMP:.4g} {v:.4f})" if ramp
               else f"dc {v:.4f}")
        out.append(f"v{node} {node}_s 0 {src}")
        out.append(f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1")
        out.append(f"xc{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1")
    return "\n".join(out) + "\n"


def band_pins(vdd, ramp):
    """The band bits: each from a source through 1 kOhm of kit poly
    (res_high_po 0.35 x 0.35 um), 5 fF of wire; alter sets their levels.
    With ramp, the sources rise with the supply."""
    out = []
    for b in range(5):
        node = f"band[{b}]"
        src = (f"pwl(0 0 {RAMP_DELAY:.4g} 0 {RAMP_DELAY + RAMP:.4g} 0)" if ramp else "dc 0")
        out.append(f"vband{b} {node}_s 0 {src}")
        out.append(f"xrband{b} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1")
        out.append(f"cband{b} {node} 0 5f")
    return "\n".join(out) + "\n"


def circuit(c, kind):
    vdd = c["vdd"]
    d = bl.frame(c, f"ring bench ({kind}) at {c['name']}")
    if kind == "ramp":
        d += (f"vdd vdda 0 pwl(0 0 {RAMP_DELAY:.4g} 0 {RAMP_DELAY + RAMP:.4g} {vdd:.4f})\n")
    else:
        d += f"vdd vdda 0 {vdd:.4f}\n"
    d += control_pins(vdd, kind == "ramp")
    d += band_pins(vdd, kind == "ramp")
    d += ("xring vdda 0 vcp vcn band[4] band[3] band[2] band[1] band[0] ip in qp qn hipq_ring\n"
          "xqbuf vdda 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf\n"
          "* the divider's clock input: a kit inverter, 1/2 um\n"
          "xdn cdl cdiv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
          "xdp cdl cdiv vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
          "ccdl cdl 0 3f\n")
    for ph in bl.PHASES:
        d += bl.lane_loads(ph, ph)
    if kind == "sweep":
        d += f".ic v(xring.n1p)={vdd:.4f} v(xring.n1n)=0 v(xring.n2p)={vdd:.4f} v(xring.n2n)=0\n"
    elif kind == "cm":
        d += (f".ic v(xring.n1p)={vdd:.4f} v(xring.n1n)={vdd - 1e-3:.4f} "
              f"v(xring.n2p)=0 v(xring.n2n)=0\n")
    d += ".save v(ck0)\n"
    return d


def band_alters(band, vdd, ramp):
    out = []
    for b in range(5):
        v = vdd if (band >> b) & 1 else 0.0
        if ramp:
            out.append(f"alter @vband{b}[pwl] = [ 0 0 {RAMP_DELAY:.4g} 0 "
                       f"{RAMP_DELAY + RAMP:.4g} {v:.4f} ]")
        else:
            out.append(f"alter vband{b} dc={v:.4f}")
    return out


def control_alters(vctl, vdd):
    if vctl == VCTL[0]:
        vcp, vcn = 0.0, vdd
    elif vctl == VCTL[-1]:
        vcp, vcn = vdd, 0.0
    else:
        vcp, vcn = vdd / 2 + vctl / 2, vdd / 2 - vctl / 2
    return [f"alter vvcp dc={vcp:.4f}", f"alter vvcn dc={vcn:.4f}"]


def run_lines(tag, tmax, tstop, outdir):
    return [f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}",
            f"wrdata {outdir}/{tag}.txt v(ck0)",
            "destroy all"]


def build(c):
    """The three circuits and the control script; returns (main deck text,
    {point: (file tag, tmax, tfrom)} for every measured point)."""
    vdd, proc, out = c["vdd"], c["process"], c["dir"]
    plan = {}
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for band in BANDS:
        ctl += band_alters(band, vdd, False)
        for k, v in enumerate(VCTL):
            tmax, tstop, tfrom = schedule(f_estimate(band, v, proc), CYCLES)
            tag = f"sw_{band}_{k}"
            plan[("sweep", band, v)] = (tag, tmax, tfrom)
            ctl += control_alters(v, vdd) + run_lines(tag, tmax, tstop, out)
    (out / "ring_cm.cir").write_text(circuit(c, "cm") + ".end\n")
    ctl.append(f"source {out}/ring_cm.cir")
    for band in BANDS:
        f = f_estimate(band, 0.0, proc)
        tmax, tstop, _ = schedule(f, START_CYCLES)
        tfrom = tstop - CYCLES * SAFE / f             # the last cycles of the run
        tag = f"cm_{band}"
        plan[("cm", band, 0.0)] = (tag, tmax, tfrom)
        ctl += band_alters(band, vdd, False) + run_lines(tag, tmax, tstop, out)
    (out / "ring_ramp.cir").write_text(circuit(c, "ramp") + ".end\n")
    ctl.append(f"source {out}/ring_ramp.cir")
    for band in RAMP_BANDS:
        f = f_estimate(band, 0.0, proc)
        tstop = RAMP_DELAY + RAMP + (SETTLE + CYCLES) * SAFE / f
        tfrom = RAMP_DELAY + RAMP + SETTLE * SAFE / f
        tag = f"ramp_{band}"
        plan[("ramp", band, 0.0)] = (tag, None, tfrom)
        ctl += band_alters(band, vdd, True) + run_lines(tag, RAMP_STEP, tstop, out)
    ctl.append("quit")
    deck = circuit(c, "sweep") + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n"
    return deck, plan


def measure_point(c, tag, tmax, tfrom):
    """Frequency at ck0 in Hz, or None where the ring did not oscillate
    (fewer than MIN_CYCLES cycles after tfrom). A missing or garbled file
    raises, and so does a frequency above 1/(50 tmax). tmax None: a start
    check, whose steps follow the edges (no step limit to check)."""
    w = ms.read_wrdata(c["dir"] / f"{tag}.txt")
    t, v = w["time"], w["v(ck0)"]
    rises = ms.crossings(t, v, c["vdd"] / 2, "rise")
    if (rises >= tfrom).sum() < 3:
        return None                   # no oscillation
    try:
        f = ms.frequency(t, v, c["vdd"] / 2, t_start=tfrom, min_cycles=MIN_CYCLES)
    except ms.MeasureError as exc:
        raise bl.BenchError(f"{tag}: oscillates, but slower than the schedule allows "
                            f"for {MIN_CYCLES} cycles: {exc}") from exc
    if tmax is not None and f * tmax * STEPS > 1.0 + 1e-9:
        raise bl.BenchError(f"{tag}: {f / 1e6:.1f} MHz is above the schedule's "
                            f"{1 / (tmax * STEPS) / 1e6:.1f} MHz for 50 steps a cycle")
    return f


def main():
    t0 = time.time()
    c = bl.corner()
    c["process"] = os.environ.get("SIGNOFF_PROCESS", "")
    if c["process"] not in PROCESS:
        raise bl.BenchError(f"SIGNOFF_PROCESS {c['process']!r} is not one of {sorted(PROCESS)}")
    vdd = c["vdd"]
    log(f"ring bench at {c['name']}: process {c['process']}, {vdd} V, {c['temp']} C")
    deck, plan = build(c)
    path = c["dir"] / "ring.sp"
    path.write_text(deck)
    spice.run(path, c["dir"] / "ring.log")
    log(f"ngspice: {time.time() - t0:.0f} s for {len(plan)} runs")

    f = {key: measure_point(c, *val) for key, val in plan.items()}
    mhz = {k: (None if v is None else v / 1e6) for k, v in f.items()}

    rows = ["band,vctl,mhz"]
    for band in BANDS:
        for v in VCTL:
            x = mhz[("sweep", band, v)]
            rows.append(f"{band},{v:+.1f},{'' if x is None else f'{x:.2f}'}")
    (c["dir"] / "ring_table.csv").write_text("\n".join(rows) + "\n")

    sweeps = [[mhz[("sweep", b, v)] for v in VCTL] for b in BANDS]
    stalls = rm.rail_stalls(sweeps)
    fails = 0
    for b in BANDS:
        ref = mhz[("sweep", b, 0.0)]
        for kind in ("cm", "ramp"):
            if (kind, b, 0.0) not in mhz:
                continue
            x = mhz[(kind, b, 0.0)]
            if x is None or ref is None or abs(x / ref - 1) > START_TOL:
                fails += 1
                log(f"band {b}: no start from {kind} ({x} MHz against {ref} MHz swept)")
                break

    # a band with a hole in its window cannot give a span (it is a stall
    # too): no range, overlap or gain figure is formed, and the bench fails
    for b in BANDS:
        log(f"band {b:2d}: " + " ".join("---" if x is None else f"{x:.1f}" for x in sweeps[b]))
    log(f"rail_stalls {stalls}, start_fails {fails}")
    win = [[mhz[("sweep", b, v)] for v in rm.WINDOW] for b in BANDS]
    spans = [rm.band_span(w) for w in win]
    overlap = rm.overlap_pct(spans)
    kv = [(mhz[("sweep", b, -0.4)], mhz[("sweep", b, 0.0)], mhz[("sweep", b, 0.4)]) for b in BANDS]
    kmin, kmax = rm.kvco_range(kv)

    log("band   -1.8   -0.8   -0.4      0   +0.4   +0.8   +1.8   Kvco/f   step%  overlap%")
    for b in BANDS:
        s = sweeps[b]
        cells = " ".join("   --- " if x is None else f"{x:7.1f}" for x in s)
        k = rm.kvco_per_volt(*kv[b])
        extra = ""
        if b:
            extra = (f"  {100 * (mhz[('sweep', b, 0.0)] / mhz[('sweep', b - 1, 0.0)] - 1):5.2f}"
                     f"  {rm.overlap_pct(spans[b - 1:b + 1]):7.2f}")
        log(f"{b:4d} {cells}  {k:6.3f}{extra}")
    log(f"start (cm, ramp) at vctl = 0: " + ", ".join(
        f"{b}:{mhz[('cm', b, 0.0)] or 0:.0f}/{mhz.get(('ramp', b, 0.0)) or 0:.0f}" for b in BANDS))
    log(f"total {time.time() - t0:.0f} s")

    print(f"fmin_mhz = {spans[0][0]:.1f}")
    print(f"fmax_mhz = {spans[-1][1]:.1f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"rail_stalls = {stalls}")
    print(f"start_fails = {fails}")
    print(f"kvco_min = {kmin:.4f}")
    print(f"kvco_max = {kmax:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError, rm.RingMathError) as exc:
        log(f"ring bench failed: {exc}")
        sys.exit(1)
