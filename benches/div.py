#!/usr/bin/env python3
"""Divider bench: does hipq_div count right at 1.3 x the fastest frequency
the ring reaches at this corner?

A signoff command bench, run once a corner. Benches share no results, so it
finds that frequency itself: a short run of hipq_ring at band 31 (every band
bit high) with the control at its top (vcp at the supply, vcn at ground,
each through 10 kOhm of kit poly onto 2 pF of kit MIM), loaded by hipq_qbuf,
the lane loads on every phase and a divider's clock input, measuring the
frequency at ck0.

It then clocks hipq_div at 1.3 x that frequency, at N = 10, 11, 15 and 16,
four dividers in one run. Each divider's clock is a pulse with edges 15 % of
the period into two kit inverters sized like qbuf's cdiv branch (its tap,
1/2.5 um, and its driver, 3/7.5 um, with 20 fF of wire), so the divider sees
the edges it gets in the loop. p, s and rstn come through 1 kOhm of kit poly;
rstn rises about a quarter clock period after a clock edge. fb carries two
small inverters, the PFD's and the logic's inputs.

Figures:
  count_errors      wrong or missing fb periods, and first fb edges not on
                    the Nth clock edge after rstn rises, summed over the four
                    N (hipq.divmath; 0 is right)
  div_clk_mhz       the divider's clock frequency
  ring_fastest_mhz  the ring's frequency at band 31 and the top of the control
  div_delay_ps      the divider's delay, cdiv's rising edge to fb's (both at
                    half the supply), median over every fb edge of the four N
                    (hipq.divmath.edge_delays); div_delay_max_ps the largest
"""
import sys
from pathlib import Path

import numpy as np

# signoff starts the command in the project's root; the hipq package is there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq import benchlib as bl  # noqa: E402
from hipq import divmath  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import spice  # noqa: E402

MARGIN = 1.3                 # the divider must count right to 1.3 x the ring's top
N_VALUES = (10, 11, 15, 16)
RING_STEP = 10e-12           # 50 steps a cycle up to 2 GHz
RING_STOP = 40e-9
RING_FROM = 20e-9            # the ring has settled by then
STEPS = 50                   # steps a clock cycle in the divider run
T_RELEASE = 10               # rstn rises in the 10th clock cycle
PERIODS_AFTER = 3            # full fb periods after the first fb edge, at the largest N
EDGE_SHARE = 0.15            # clock source edges, share of the period

CDIV_BRANCH = """\
.subckt tb_cdiv vdd vss in out
* qbuf's cdiv branch: its tap (1/2.5 um) and its driver (3/7.5 um, 2 fingers)
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=7.5 nf=2 ad=1.0875 as=2.175 pd=8.08 ps=16.16
cmid mid vss 3f
cout out vss 20f
.ends tb_cdiv
.subckt tb_fbload vdd vss in
* the PFD's and the logic's fb inputs: two 1/2 um inverters
xn1 o1 in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 o1 in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 o2 in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 o2 in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
co1 o1 vss 3f
co2 o2 vss 3f
.ends tb_fbload
"""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def n_bits(n):
    """p[1], p[0], s for N = 2P + S, P = 5..8."""
    p, s = divmod(n, 2)
    if not 5 <= p <= 8:
        raise bl.BenchError(f"N = {n} is outside 10..17")
    return (p - 5) >> 1, (p - 5) & 1, s


def control_top(vdd):
    """vcp at the supply, vcn at ground: each through 10 kOhm of kit poly
    (res_high_po 0.35 um wide, 10 squares) onto 2 pF of kit MIM."""
    out = []
    for node, v in (("vcp", vdd), ("vcn", 0.0)):
        out.append(f"v{node} {node}_s 0 {v:.6f}")
        out.append(f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=3.5 mult=1")
        out.append(f"xc{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1")
    return "\n".join(out) + "\n"


def ring_fastest(c):
    vdd = c["vdd"]
    d = bl.frame(c, "div bench: ring at band 31, control at the top")
    d += f"vdd vdd 0 {vdd}\n"
    d += control_top(vdd)
    for b in range(5):
        d += bl.level_pin(f"band{b}", f"band[{b}]", True, vdd)
    d += ("xring vdd 0 vcp vcn band[4] band[3] band[2] band[1] band[0] ip in qp qn hipq_ring\n"
          "xqbuf vdd 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf\n"
          "* the divider's clock input, held in reset\n"
          "xdiv vdd 0 cdiv 0 0 0 0 fb hipq_div\n")
    d += bl.ring_out_wires()
    d += bl.ring_wires("xring", c["netlist"])
    for ph in bl.PHASES:
        d += bl.lane_loads(ph, ph)
    d += f".ic v(vcp)={vdd:.4f} v(vcn)=0\n"
    d += bl.ring_kick("xring", vdd)
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {RING_STEP:.4g} {RING_STOP:.4g} 0 {RING_STEP:.4g}
wrdata {c['dir']}/ring_top.txt v(ck0)
.endc
.end
"""
    path = c["dir"] / "ring_top.sp"
    path.write_text(d)
    spice.run(path, c["dir"] / "ring_top.log")
    w = ms.read_wrdata(c["dir"] / "ring_top.txt")
    return ms.frequency(w["time"], w["v(ck0)"], vdd / 2, t_start=RING_FROM, min_cycles=8)


def divider_deck(c, f_clk):
    vdd = c["vdd"]
    tp = 1.0 / f_clk
    tr = EDGE_SHARE * tp
    t_rel = (T_RELEASE + 0.5 + 0.4) * tp           # source edge at 0.5 T, then 0.4 T on
    t_stop = t_rel + (max(N_VALUES) * (PERIODS_AFTER + 1) + 2) * tp
    d = bl.frame(c, f"div bench: hipq_div at {f_clk / 1e6:.1f} MHz")
    d += CDIV_BRANCH
    d += f"vdd vdd 0 {vdd}\n"
    d += f"vtb vtb 0 {vdd}\n"
    d += f"vck ck_s 0 pulse(0 {vdd} {0.5 * tp:.6g} {tr:.6g} {tr:.6g} {0.5 * tp - tr:.6g} {tp:.6g})\n"
    vecs = []
    for n in N_VALUES:
        p1, p0, s = n_bits(n)
        d += f"xdrv{n} vtb 0 ck_s clk{n} tb_cdiv\n"
        d += bl.level_pin(f"p1_{n}", f"p1_{n}", bool(p1), vdd)
        d += bl.level_pin(f"p0_{n}", f"p0_{n}", bool(p0), vdd)
        d += bl.level_pin(f"s_{n}", f"s_{n}", bool(s), vdd)
        d += bl.level_pin(f"rstn_{n}", f"rstn_{n}", True, vdd, t_rise=t_rel)
        d += f"xdiv{n} vdd 0 clk{n} p1_{n} p0_{n} s_{n} rstn_{n} fb{n} hipq_div\n"
        d += f"xfbl{n} vtb 0 fb{n} tb_fbload\n"
        vecs += [f"v(clk{n})", f"v(rstn_{n})", f"v(fb{n})"]
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {tp / STEPS:.6g} {t_stop:.6g} 0 {tp / STEPS:.6g}
meas tran i_div avg i(vdd) from={t_rel + 20 * tp:.6g} to={t_stop:.6g}
wrdata {c['dir']}/div.txt {' '.join(vecs)}
.endc
.end
"""
    return d


def main():
    c = bl.corner()
    vdd = c["vdd"]
    log(f"div bench at {c['name']}: {vdd} V, {c['temp']} C")
    f_ring = ring_fastest(c)
    f_clk = MARGIN * f_ring
    log(f"ring at band 31, control at the top: {f_ring / 1e6:.1f} MHz; "
        f"divider clocked at {f_clk / 1e6:.1f} MHz")
    path = c["dir"] / "div.sp"
    path.write_text(divider_deck(c, f_clk))
    spice.run(path, c["dir"] / "div.log")
    i_div = spice.measured(c["dir"] / "div.log", "i_div")
    log(f"four dividers draw {-i_div * vdd * 1e3:.3f} mW in all at {f_clk / 1e6:.1f} MHz")
    w = ms.read_wrdata(c["dir"] / "div.txt")
    t = w["time"]
    total = 0
    delays = []
    for n in N_VALUES:
        ck = ms.crossings(t, w[f"v(clk{n})"], vdd / 2, "rise")
        fb = ms.crossings(t, w[f"v(fb{n})"], vdd / 2, "rise")
        rel = ms.crossings(t, w[f"v(rstn_{n})"], vdd / 2, "rise")
        if rel.size != 1:
            raise bl.BenchError(f"N = {n}: rstn crosses half the supply {rel.size} times going up")
        tp = divmath.clock_period(ck, rel[0])
        before = ck[ck < rel[0]]
        if before.size == 0 or not 0.05 < (rel[0] - before[-1]) / tp < 0.6:
            raise bl.BenchError(f"N = {n}: rstn does not rise 0.05 to 0.6 of a period after a clock edge")
        e = divmath.count_errors(ck, fb, rel[0], n, t[-1])
        if fb[fb > rel[0]].size:
            delays.append(divmath.edge_delays(ck, fb[fb > rel[0]]))
        after = fb[fb > rel[0]]
        lat = ""
        if after.size and after[0] > ck[ck > rel[0]][0]:
            k = int(np.searchsorted(ck[ck > rel[0]], after[0]))
            lat = (f"; first fb edge after clock edge {k} since the release, "
                   f"{(after[0] - ck[ck > rel[0]][k - 1]) * 1e12:.0f} ps behind it")
        log(f"divide by {n}: {after.size} fb edges, {e} errors{lat}")
        total += e
    print(f"count_errors = {total}")
    print(f"div_clk_mhz = {f_clk / 1e6:.1f}")
    print(f"ring_fastest_mhz = {f_ring / 1e6:.1f}")
    if not delays:
        raise bl.BenchError("no fb edge after the release in any divider")
    d = np.concatenate(delays)
    print(f"div_delay_ps = {np.median(d) * 1e12:.1f}")
    print(f"div_delay_max_ps = {d.max() * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError, divmath.DivMathError) as exc:
        log(f"div bench failed: {exc}")
        sys.exit(1)
