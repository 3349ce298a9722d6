#!/usr/bin/env python3
"""Loop bench: HIPQ's whole transistor loop at N = 16 (800 MHz).

A signoff command bench, run once a corner. It takes its starting point from a
short ring run of its own at that corner (benches share no results and write
no cache): the band that calibration keeps for 800 MHz (the search: five
binary steps from code 16 at vctl = 0, keeping a bit while the frequency stays
below the target; the check: the code must bracket the target between
vctl = -0.8 V and +0.8 V with 2 % to spare, else one code toward it) and the
control voltage that gives 800 MHz in that band, refined on the whole deck
held open. It then runs
hipq_analog (bias, PFD, pump, filter, ring, quadrature buffers, divider, all
transistors) with the lane loads on every phase, the filter preset to that
control voltage, and a phase error of about 2 ns at the start: the pump is
enabled on one reference edge and the divider released 2 ns after it. About
2.5 us of loop follow.

Figures, from the last reference cycles of the run:
  lock_err_ps   largest deviation of ck0's rising edges from an ideal 800 MHz
                clock aligned on their mean, last 20 reference cycles
  ref_spur_dbc  the larger 50 MHz sideband of ck0, from its edge times over
                the last 40 reference cycles
  power_mw      all supply power of the analog blocks over the last 40
                reference cycles (each block's share goes to the log)
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hipq import benchlib as bl  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import spice  # noqa: E402

F_REF = 50e6
N = 16
F_OUT = N * F_REF
P_BITS = (1, 1)          # P = 8: p = P - 5 = 3
S_BIT = 0                # N = 2P + S = 16
TRIM_BITS = (0, 1, 0)    # trim = 2: 28.6 uA a side
VCM_SHARE = 0.5          # the pump's CMFB holds (vcp + vcn)/2 at vdda/2
T_CLOSE = 101e-9         # the reference edge on which the loop closes
T_LOGIC = 0.3e-9         # the logic's clock-to-output after that edge
PHASE_ERR = 2e-9         # divider released this much after the pump: the first
                         # fb edge comes 1.5 to 3 ns after its ref edge, as the
                         # ring's phase falls against the release (logged)
T_LOOP = 2.5e-6          # loop run after closing
T_STEP = 25e-12          # 50 steps of an 800 MHz cycle
SUPPLIES = ("bias", "cp", "ring", "qbuf", "pfd", "div")

RING_LOAD = """\
* ring, quadrature buffers and the divider's clock input, as in the loop
xring vdd 0 vcp vcn {bands} ip in qp qn hipq_ring
xqbuf vdd 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
xdiv vdd 0 cdiv vdd vdd 0 0 fb hipq_div
"""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def band_nodes(code, prefix=""):
    return " ".join(f"{prefix}band[{b}]" for b in range(4, -1, -1))


def control_drive(vdd, vctl):
    """vcp and vcn through 10 kOhm of kit poly onto 2 pF of kit MIM."""
    vcm = VCM_SHARE * vdd
    out = []
    for node, v in (("vcp", vcm + vctl / 2), ("vcn", vcm - vctl / 2)):
        out.append(f"v{node} {node}_s 0 {v:.6f}")
        # res_high_po 0.35 um wide: about 1 kOhm a square, 10 squares
        out.append(f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 "
                   f"l=3.5 mult=1")
        out.append(f"xc{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 "
                   f"w=31.5 l=31.5 mult=1")
    return "\n".join(out) + "\n"


def band_pins(code, vdd):
    out = []
    for b in range(5):
        out.append(bl.level_pin(f"band{b}", f"band[{b}]", (code >> b) & 1, vdd))
    return "".join(out)


def ring_freq(c, code, vctl, tag):
    """Frequency at ck0 of the ring at band `code` and control `vctl`."""
    vdd = c["vdd"]
    deck = bl.frame(c, f"loop bench: ring run {tag}")
    deck += f"vdd vdd 0 {vdd}\n"
    deck += control_drive(vdd, vctl)
    deck += band_pins(code, vdd)
    deck += RING_LOAD.format(bands=band_nodes(code))
    for ph in bl.PHASES:
        deck += bl.lane_loads(ph, ph)
    deck += bl.ring_kick("xring", vdd)
    deck += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {T_STEP} 60n 0 {T_STEP}
wrdata {c['dir']}/ring_{tag}.txt v(ck0)
.endc
.end
"""
    path = c["dir"] / f"ring_{tag}.sp"
    path.write_text(deck)
    spice.run(path, c["dir"] / f"ring_{tag}.log")
    w = ms.read_wrdata(c["dir"] / f"ring_{tag}.txt")
    return ms.frequency(w["time"], w["v(ck0)"], vdd / 2, t_start=30e-9,
                        min_cycles=8)


def find_start(c):
    """The band the search keeps for 800 MHz, and the vctl that gives it."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        f = ring_freq(c, trial, 0.0, f"search{trial}")
        log(f"search: band {trial} at vctl 0 V: {f / 1e6:.1f} MHz")
        if f < F_OUT:
            code = trial
    # the check: the code must bracket the target across the window with 2 %
    # to spare on each side, else it moves one code toward the target, once
    for attempt in range(2):
        lo = ring_freq(c, code, -0.8, f"check{code}_lo")
        hi = ring_freq(c, code, +0.8, f"check{code}_hi")
        log(f"check: band {code} spans {lo / 1e6:.1f} to {hi / 1e6:.1f} MHz")
        move = (+1 if hi < 1.02 * F_OUT and code < 31 else
                -1 if lo > 0.98 * F_OUT and code > 0 else 0)
        if move == 0:
            break
        if attempt == 1:
            log(f"check: band {code} fails twice (calibration would fail); "
                "the bench goes on with it")
            break
        code += move
    pts = {}
    for v in (-0.4, 0.0, 0.4):
        pts[v] = ring_freq(c, code, v, f"b{code}_v{v:+.2f}")
        log(f"band {code} at vctl {v:+.2f} V: {pts[v] / 1e6:.1f} MHz")
    vs = np.array(sorted(pts))
    fs = np.array([pts[v] for v in vs])
    if not np.all(np.diff(fs) > 0):
        raise bl.BenchError(f"band {code}: frequency does not rise with vctl")
    vctl = float(np.interp(F_OUT, fs, vs, left=np.nan, right=np.nan))
    if np.isnan(vctl):
        # outside +-0.4 V: extend linearly from the nearer pair
        slope = (fs[-1] - fs[0]) / (vs[-1] - vs[0])
        vctl = float(vs[1] + (F_OUT - fs[1]) / slope)
    slope = (fs[-1] - fs[0]) / (vs[-1] - vs[0])
    for it in range(2):
        f = ring_freq(c, code, vctl, f"b{code}_fit{it}")
        log(f"band {code} at vctl {vctl:+.4f} V: {f / 1e6:.2f} MHz")
        vctl += (F_OUT - f) / slope
    # The ring alone runs a little slower than inside the loop (the filter's
    # C2 against the driven control node, the CMFB's common mode, the running
    # divider): finish on the whole deck held open (en low, divider running).
    prev = None
    for it in range(2):
        f = held_freq(c, code, vctl, it)
        log(f"band {code} at vctl {vctl:+.4f} V, whole loop held: {f / 1e6:.3f} MHz")
        if prev is not None and abs(vctl - prev[0]) > 1e-4:
            slope = (f - prev[1]) / (vctl - prev[0])
        prev = (vctl, f)
        vctl += (F_OUT - f) / slope
    if abs(vctl) > 0.8:
        log(f"band {code}: 800 MHz needs vctl {vctl:+.3f} V, outside the window")
    return code, vctl


def held_freq(c, code, vctl, it):
    """ck0's frequency with the whole deck held open at vctl."""
    deck, t_stop = loop_deck(c, code, vctl, held=True)
    path = c["dir"] / f"held{it}.sp"
    path.write_text(deck.replace("/loop.txt", f"/held{it}.txt"))
    spice.run(path, c["dir"] / f"held{it}.log")
    w = ms.read_wrdata(c["dir"] / f"held{it}.txt")
    return ms.frequency(w["time"], w["v(ck0)"], c["vdd"] / 2, t_start=30e-9,
                        min_cycles=20)


def loop_deck(c, code, vctl, held=False):
    """The transistor loop; held: the pump never enabled, the divider
    released at once, 80 ns (the start point's last refinement)."""
    vdd = c["vdd"]
    vcm = VCM_SHARE * vdd
    t_en = T_CLOSE + T_LOGIC
    t_rst = t_en + PHASE_ERR
    t_stop = T_CLOSE + T_LOOP
    if held:
        t_en, t_rst, t_stop = None, 5e-9, 80e-9
    d = bl.frame(c, "loop bench: HIPQ transistor loop at N = 16",
                 "cells/hipq_analog.spice")
    d += bl.clock_driver()
    for s in SUPPLIES:
        d += f"vdd_{s} vdd_{s} 0 {vdd}\n"
    d += f"vdd_tb vdd_tb 0 {vdd}\n"
    # the reference: 50 MHz, 100 ps edges, through two kit inverters
    d += (f"vref_s ref_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)\n"
          "xrefdrv vdd_tb 0 ref_s ref_i tb_clkdrv\n"
          "xrefdrv2 vdd_tb 0 ref_i ref tb_clkdrv\n")
    pins = [("bias_en", "bias_en", 1, None), ("arm", "arm", 0, None),
            ("pre1", "pre[1]", 0, None), ("pre0", "pre[0]", 0, None),
            ("en", "en", 0, t_en), ("rstn", "rstn", 0, t_rst),
            ("s", "s", S_BIT, None)]
    pins += [(f"p{b}", f"p[{b}]", P_BITS[1 - b], None) for b in (1, 0)]
    pins += [(f"trim{b}", f"trim[{b}]", TRIM_BITS[2 - b], None) for b in (2, 1, 0)]
    for name, node, high, t in pins:
        d += bl.level_pin(name, node, high, vdd, t_rise=t)
    d += band_pins(code, vdd)
    d += ("xa vdd_bias vdd_cp vdd_ring vdd_qbuf vdd_pfd vdd_div 0 ref bias_en en arm "
          "pre[1] pre[0] trim[2] trim[1] trim[0] "
          "band[4] band[3] band[2] band[1] band[0] p[1] p[0] s rstn "
          "ok wide stuck fb ck0 ck90 ck180 ck270 hipq_analog\n")
    for ph in bl.PHASES:
        d += bl.lane_loads(ph, ph)
    d += f".ic v(xa.vcp)={vcm + vctl / 2:.6f} v(xa.vcn)={vcm - vctl / 2:.6f}\n"
    d += bl.ring_kick("xa.xring", vdd)
    isup = " ".join(f"i(vdd_{s})" for s in SUPPLIES)
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ck0) v(ref) v(fb) v(xa.vcp) v(xa.vcn) {isup}
tran {T_STEP} {t_stop:.6g} 0 {T_STEP}
wrdata {c['dir']}/loop.txt v(ck0) v(ref) v(fb) v(xa.vcp) v(xa.vcn) {isup}
.endc
.end
"""
    return d, t_stop


def main():
    c = bl.corner()
    log(f"loop bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
    code, vctl = find_start(c)
    log(f"start: band {code}, vctl {vctl:+.4f} V")
    deck, t_stop = loop_deck(c, code, vctl)
    path = c["dir"] / "loop.sp"
    path.write_text(deck)
    spice.run(path, c["dir"] / "loop.log")
    w = ms.read_wrdata(c["dir"] / "loop.txt")
    t, vdd = w["time"], c["vdd"]
    ck = w["v(ck0)"]
    rise = ms.crossings(t, ck, vdd / 2, "rise")
    fall = ms.crossings(t, ck, vdd / 2, "fall")
    # the first pair of edges at the PFD after closing
    ref_r = ms.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb_r = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    fb_r = fb_r[fb_r > T_CLOSE]
    if len(fb_r):
        ref0 = ref_r[np.argmin(abs(ref_r - fb_r[0]))]
        log(f"first fb edge {(fb_r[0] - ref0) * 1e9:+.3f} ns from its ref edge")
    err = ms.lock_error(rise, F_OUT, t_stop, n_ref=20, f_ref=F_REF)
    spur = ms.ref_spur_dbc(rise, fall, F_OUT, F_REF, t_stop, n_ref=40)
    t0 = t_stop - 40 / F_REF
    total = 0.0
    for s in SUPPLIES:
        p = ms.average_power(t, np.full_like(t, vdd), -w[f"i(vdd_{s})"], t0, t_stop)
        log(f"power {s}: {p * 1e3:.3f} mW")
        total += p
    vctl_end = w["v(xa.vcp)"][-1] - w["v(xa.vcn)"][-1]
    log(f"vctl at the end {vctl_end:+.4f} V (preset {vctl:+.4f} V)")
    print(f"lock_err_ps = {err * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    print(f"power_mw = {total * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError) as exc:
        log(f"loop bench failed: {exc}")
        sys.exit(1)
