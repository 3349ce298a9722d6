"""The whole transistor loop in one ngspice run: open, measured, closed, settled.

run_transistor_loop() builds and runs one deck of hipq_analog (bias, PFD,
pump, filter, ring, quadrature buffers, divider: all transistors) with the
lane loads on every phase, the filter preset to a control voltage, the logic's
pins from kit-poly sources (benchlib.level_pin) and the reference through kit
inverters (benchlib.clock_driver). The run has two parts, one transient:

  open    en low, the divider running. ck0's frequency over the last 32 ns
          before the close is f_open (the start's frequency error against
          N x 50 MHz); the pauses place the close from its period since 16 ns.
          At S1 the run pauses: the divider is reset and released half a
          ring period after a ck0 edge, to measure D, release to first fb
          edge. At S2 it pauses again and places the close from what it
          measured: the divider's final release on the same ring phase, and
          the reference moved by under half a ring period (the reference's
          phase against a free ring is arbitrary before closing), so that the
          first fb edge comes phase_err after its ref edge.
  closed  en rises T_LOGIC after one ref edge (the logic's CLOSE), and the
          loop runs for t_loop: settling plus 40 reference cycles.

ngspice's control language does the placing (stop, meas, alter, resume); the
figures come from the waveform afterwards (hipq.measure). No held run of the
whole deck comes before it.
"""
from __future__ import annotations

import hashlib
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from hipq import benchlib as bl
from hipq import measure as ms
from hipq import spice

F_REF = 50e6
T_STEP = 25e-12          # 50 steps of an 800 MHz cycle
T_LOGIC = 0.3e-9         # the logic's clock-to-output after its ref edge
T_FOPEN = 16e-9          # ring settled from its kick: f_open measured from here
S1 = 36e-9               # first pause: the ref source is low and flat (edges at 1, 11 ns mod 20)
S2 = 66e-9               # second pause: ref high and flat, 4.9 ns from either edge
T_CLOSE_NOM = 81.5e-9    # where the close lands (ref edge two periods after S2's last)
T_LOOP = 2.2e-6          # loop run after closing: settling plus 40 cycles (0.8 us). The
                         # redesigned ring's loop settled 1.10 / 0.84 / 0.96 us after
                         # closing at tt / ss_hot / ff_cold in 3.0 us runs (doc/loop.md);
                         # the first cut's, whose band plates floated, took 1.98 us at ss_hot
SUPPLIES = ("bias", "cp", "ring", "qbuf", "pfd", "div")
TRIM = 2                 # pump trim: 28.6 uA a side
VCM_SHARE = 0.5          # the CMFB holds (vcp + vcn)/2 at vdda/2
# ngspice options of the run: its defaults. "bypass=1 vntol=1e-5
# abstol=1e-11" halved the wall time at tt but moved the open ring by
# 465 ppm and the static offset from -14 to -405 ps (doc/loop.md; failure
# note loop-fast-options), so none is used.
OPTIONS = ""
CELLS = ("hipq_bias", "hipq_pfd", "hipq_cp", "hipq_lf", "hipq_ring",
         "hipq_qbuf", "hipq_div")
ROOT = Path(__file__).resolve().parent.parent


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def cell_versions(netlist):
    """md5 of each cell's .subckt text in the netlist signoff assembled
    (the cells a run used), and of hipq_analog.spice."""
    text = Path(netlist).read_text()
    out = {}
    for cell in CELLS:
        start = text.find(f".subckt {cell} ")
        end = text.find(".ends", start)
        if start < 0 or end < 0:
            raise bl.BenchError(f"{netlist}: no subcircuit {cell}")
        out[cell] = hashlib.md5(text[start:end].encode()).hexdigest()[:10]
    out["hipq_analog"] = hashlib.md5(
        (ROOT / "cells/hipq_analog.spice").read_bytes()).hexdigest()[:10]
    return out


# hipq_analog's instance; every deck of the loop instantiates the top (or a
# part of it with the same ports) through this one line
ANALOG_INSTANCE = ("xa vdd_bias vdd_cp vdd_ring vdd_qbuf vdd_pfd vdd_div 0 ref bias_en en arm "
                   "pre[1] pre[0] trim[2] trim[1] trim[0] "
                   "band[4] band[3] band[2] band[1] band[0] p[1] p[0] s rstn "
                   "ok wide stuck fb ck0 ck90 ck180 ck270 hipq_analog\n")
ANALOG_PORTS = " ".join(ANALOG_INSTANCE.split()[1:-1])


def analog_instance(subckt="hipq_analog"):
    return ANALOG_INSTANCE.replace(" hipq_analog\n", f" {subckt}\n")


def c1_nodes(netlist, analog=ROOT / "cells/hipq_analog.spice", inst="xa"):
    """The filter's C1 nodes (plus side, minus side) as the deck names them:
    the nets on hipq_lf's ports zp and zn where the filter has such ports,
    else its inner nodes zp and zn."""
    text = Path(netlist).read_text(errors="replace")
    lf_ports = bl.subckt_body(text, "hipq_lf")[0].split()[2:]
    if "zp" not in lf_ports or "zn" not in lf_ports:
        return f"{inst}.xlf.zp", f"{inst}.xlf.zn"
    body = bl.subckt_body(Path(analog).read_text(), "hipq_analog")
    lines = [ln.split() for ln in body[1:-1] if ln.split() and ln.split()[-1] == "hipq_lf"]
    if len(lines) != 1 or len(lines[0]) != len(lf_ports) + 2:
        raise bl.BenchError(f"{analog}: no single hipq_lf instance with {len(lf_ports)} nodes")
    nets = dict(zip(lf_ports, lines[0][1:-1]))
    return f"{inst}.{nets['zp']}", f"{inst}.{nets['zn']}"


def divider_bits(n):
    """p[1:0] and s for N = 2P + S, P = 5..8."""
    if not (10 <= n <= 16) or int(n) != n:
        raise bl.BenchError(f"N = {n} is outside 10 to 16")
    p, s = divmod(int(n), 2)
    return (p - 5) >> 1 & 1, (p - 5) & 1, s


def loop_body(c, band, vctl, n, options, preset=None, rstn_rise=None,
              title="HIPQ transistor loop"):
    """The whole loop's circuit: every line of the deck but its control
    section. preset: {node: V} for the .ic line (default: vcp and vcn about
    vdda/2 for vctl); rstn_rise: when rstn rises (default: a pulse source
    that the control section places)."""
    vdd = c["vdd"]
    vcm = VCM_SHARE * vdd
    p1, p0, s = divider_bits(n)
    d = bl.frame(c, f"{title} at N = {n}, band {band}", "cells/hipq_analog.spice")
    if options:
        d += f".option {options}\n"
    d += bl.clock_driver()
    for sup in SUPPLIES:
        d += f"vdd_{sup} vdd_{sup} 0 {vdd}\n"
    d += f"vdd_tb vdd_tb 0 {vdd}\n"
    # the reference: 50 MHz, 100 ps edges, through two kit inverters; its
    # delay is moved once, at S2, by under half a ring period
    d += (f"vref_s ref_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)\n"
          "xrefdrv vdd_tb 0 ref_s ref_i tb_clkdrv\n"
          "xrefdrv2 vdd_tb 0 ref_i ref tb_clkdrv\n")
    pins = [("bias_en", "bias_en", 1), ("arm", "arm", 0), ("pre1", "pre[1]", 0),
            ("pre0", "pre[0]", 0), ("s", "s", s), ("p1", "p[1]", p1),
            ("p0", "p[0]", p0)]
    pins += [(f"trim{b}", f"trim[{b}]", TRIM >> b & 1) for b in (2, 1, 0)]
    pins += [(f"band{b}", f"band[{b}]", band >> b & 1) for b in range(5)]
    for name, node, high in pins:
        d += bl.level_pin(name, node, high, vdd)
    # en and rstn: the logic's pins, as level_pin, from sources that the
    # control section places (pulse delays altered at the pauses)
    sources = [("en", f"pulse(0 {vdd} 1 100p 100p 1 2)")]
    if rstn_rise is None:
        sources.append(("rstn", f"pulse({vdd} 0 1 100p 100p 1 2)"))
    else:
        d += bl.level_pin("rstn", "rstn", 1, vdd, t_rise=rstn_rise)
    for name, src in sources:
        d += (f"v{name} {name}_s 0 {src}\n"
              f"xr{name} {name}_s {name} 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1\n"
              f"c{name} {name} 0 5f\n")
    d += analog_instance()
    for ph in bl.PHASES:
        d += bl.lane_loads(ph, ph)
    if preset is None:
        preset = {"xa.vcp": vcm + vctl / 2, "xa.vcn": vcm - vctl / 2}
    d += ".ic " + " ".join(f"v({k})={v:.6f}" for k, v in preset.items()) + "\n"
    d += bl.ring_wires("xa.xring", c["netlist"])
    d += bl.ring_kick("xa.xring", vdd)
    return d


def loop_vectors(c):
    """The vectors a run of the whole loop saves."""
    isup = " ".join(f"i(vdd_{x})" for x in SUPPLIES)
    c1p, c1n = c1_nodes(c["netlist"])
    return ("v(ck0) v(ref) v(fb) v(en) v(rstn) v(xa.up) v(xa.dn) v(xa.vcp) "
            f"v(xa.vcn) v({c1p}) v({c1n}) {isup}")


def loop_deck(c, band, vctl, phase_err, n, t_loop, options, wr, preset=None):
    """The whole loop's deck and its stop time."""
    vh = c["vdd"] / 2
    vdd = c["vdd"]
    t_stop = T_CLOSE_NOM + t_loop
    d = loop_body(c, band, vctl, n, options, preset)
    vecs = loop_vectors(c)
    est = 1 / (n * F_REF)
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vecs}
stop when time > {S1:.6g}
tran {T_STEP:.6g} {t_stop:.6g} 0 {T_STEP:.6g}
* pause 1: ring period, then a divider reset released half a period after a ck0 edge
meas tran oa1 when v(ck0)={vh} rise=1 td={T_FOPEN:.6g}
meas tran ol1 when v(ck0)={vh} rise=last
let per1 = (ol1 - oa1) / floor((ol1 - oa1) / {est:.6g} + 0.5)
let tb1 = ol1 + (ceil(({S1 + 3e-9:.6g} - ol1) / per1 - 0.5) + 0.5) * per1
let pv = vector(7)
let pv[0] = {vdd}
let pv[1] = 0
let pv[2] = {S1 + 1e-9:.6g}
let pv[3] = 100p
let pv[4] = 100p
let pv[5] = tb1 - {S1 + 1e-9:.6g} - 150p
let pv[6] = 1
delete all
alter @vrstn[pulse] = pv
stop when time > {S2:.6g}
resume
* pause 2: D (release to first fb edge), the ring's period, the close placed
meas tran fbc when v(fb)={vh} rise=1 td=$&tb1
meas tran oa2 when v(ck0)={vh} rise=1 td={T_FOPEN:.6g}
meas tran ol2 when v(ck0)={vh} rise=last
meas tran rl when v(ref)={vh} rise=last
let per2 = (ol2 - oa2) / floor((ol2 - oa2) / per1 + 0.5)
let dcal = fbc - tb1
let rr = rl + 40n
let trel = ol2 + (floor((rr + {phase_err:.6g} - dcal - ol2) / per2) + 0.5) * per2
let rsh = trel + dcal - {phase_err:.6g} - rr
let pr = vector(7)
let pr[0] = 0
let pr[1] = {vdd}
let pr[2] = 1n + rsh
let pr[3] = 100p
let pr[4] = 100p
let pr[5] = 9.9n
let pr[6] = 20n
let pen = vector(7)
let pen[0] = 0
let pen[1] = {vdd}
let pen[2] = rr + rsh - 20n + {T_LOGIC:.6g} - 50p
let pen[3] = 100p
let pen[4] = 100p
let pen[5] = 1
let pen[6] = 2
let pv[2] = trel - 5n - 150p
let pv[5] = 5n
alter @vref_s[pulse] = pr
alter @ven[pulse] = pen
alter @vrstn[pulse] = pv
print per1 per2 dcal rsh trel
delete all
resume
wrdata {wr} {vecs}
.endc
.end
"""
    return d, t_stop


def pause_free(text, pauses=None):
    """The log with its pauses' own messages taken out. A `stop when` pause
    prints 'condition met: stop', then 'doAnalyses: Too many iterations
    without convergence' or 'doAnalyses: pause requested', then '(tran)
    simulation interrupted'; those three lines go, and anything else stays
    for spice.log_problems. Raises SpiceError unless exactly `pauses`
    pauses are found (any number when None)."""
    lines = text.splitlines()
    keep, found, i = [], 0, 0
    while i < len(lines):
        if "condition met: stop" in lines[i]:
            found += 1
            j, seen = i + 1, 0
            while j < len(lines) and j <= i + 4 and seen < 2:
                s = lines[j].strip().lower()
                if s.startswith("doanalyses:") and (
                        "pause requested" in s or "too many iterations" in s):
                    seen += 1
                elif s in ("simulation interrupted", "tran simulation interrupted"):
                    seen += 1
                elif s:
                    break
                j += 1
            if seen != 2:
                raise spice.SpiceError(f"pause {found}: not the pause's own "
                                       f"messages: {lines[i:i + 5]}")
            i = j
            continue
        keep.append(lines[i])
        i += 1
    if pauses is not None and found != pauses:
        raise spice.SpiceError(f"{found} pauses in the log, expected {pauses}")
    return "\n".join(keep)


def run_paused(deck, log_path, pauses):
    """ngspice -b on a deck whose control section pauses `pauses` times;
    fails on every sign of failure that spice.run knows, other than the
    pauses' own messages."""
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck), "-o", str(log_path)],
                              cwd=str(Path(deck).parent), stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, errors="replace")
    except OSError as exc:
        raise spice.SpiceError(f"cannot run ngspice: {exc}") from exc
    try:
        text = Path(log_path).read_text(errors="replace")
    except OSError as exc:
        raise spice.SpiceError(f"{deck}: no log: {exc}") from exc
    problems = spice.log_problems(pause_free(text, pauses))
    problems += spice.log_problems(pause_free(proc.stdout + proc.stderr, None))
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exited with code {proc.returncode}")
    if problems:
        raise spice.SpiceError(f"{deck} failed (log {log_path}):\n  "
                               + "\n  ".join(problems[:8]))


def run_transistor_loop(c, band, vctl, phase_err=1e-9, n=16, t_loop=T_LOOP,
                        options=OPTIONS, tag="tloop"):
    """The whole transistor loop at N = n from band `band` and the filter
    preset to `vctl`, closed with a phase error of about `phase_err` (s).
    Returns a dict of figures (SI units unless the name says) and the
    per-reference-cycle trace [(k, t_ref, fb - ref)]; doc/loop.md lists
    the keys. Raises spice.SpiceError or measure.MeasureError when the run
    or a reading fails."""
    f_out = n * F_REF
    vdd = c["vdd"]
    versions = cell_versions(c["netlist"])
    log("cells: " + " ".join(f"{k}={v}" for k, v in versions.items()))
    wr = c["dir"] / f"{tag}.txt"
    deck, t_stop = loop_deck(c, band, vctl, phase_err, n, t_loop, options, wr)
    path = c["dir"] / f"{tag}.sp"
    path.write_text(deck)
    t0 = time.monotonic()
    run_paused(path, c["dir"] / f"{tag}.log", pauses=2)
    wall = time.monotonic() - t0
    log(f"{tag}: {t_stop * 1e6:.3f} us simulated in {wall:.0f} s "
        f"({wall / (t_stop / 100e-9):.0f} s per 100 ns)")
    w = ms.read_wrdata(wr)
    r = measure_loop(w, vdd, f_out, vctl, c1_nodes(c["netlist"]))
    r["wall_s"] = wall
    r["cells"] = versions
    r["band"] = band
    r["vctl_preset"] = vctl
    return r


def measure_loop(w, vdd, f_out, vctl_preset, c1=("xa.zp", "xa.zn")):
    """Every figure of the run, from its waveform record; c1: the filter's
    C1 nodes (c1_nodes)."""
    need = ["time", "v(ck0)", "v(ref)", "v(fb)", "v(en)", "v(rstn)", "v(xa.up)",
            "v(xa.dn)", "v(xa.vcp)", "v(xa.vcn)", f"v({c1[0]})", f"v({c1[1]})"]
    need += [f"i(vdd_{sup})" for sup in SUPPLIES]
    missing = [k for k in need if k not in w]
    if missing:
        raise ms.MeasureError("the record lacks " + ", ".join(missing))
    t = w["time"]
    vh = vdd / 2
    t_end = t[-1]
    ck_r = ms.crossings(t, w["v(ck0)"], vh, "rise")
    ck_f = ms.crossings(t, w["v(ck0)"], vh, "fall")
    ref_r = ms.crossings(t, w["v(ref)"], vh, "rise")
    fb_r = ms.crossings(t, w["v(fb)"], vh, "rise")
    en_r = ms.crossings(t, w["v(en)"], vh, "rise")
    rst_r = ms.crossings(t, w["v(rstn)"], vh, "rise")
    if en_r.size != 1:
        raise ms.MeasureError(f"en rose {en_r.size} times, not once")
    t_close = float(en_r[0])
    if rst_r.size != 2 or not rst_r[1] < t_close + 1 / F_REF:
        raise ms.MeasureError(f"rstn released at {rst_r}: expected the "
                              "calibration release and the final one")
    r = {"t_close_s": t_close, "t_end_s": float(t_end)}
    # the open loop: ck0's frequency over the last 32 ns before the close
    # (the frequency the loop starts from); the whole open part's halves go
    # to the log (the filter's C2 node and the common mode still settle
    # from the preset in the first tens of ns)
    f_open = ms.edge_frequency(ck_r, t_close - 32e-9, t_close)
    r["f_open_hz"] = f_open
    r["f_open_err_ppm"] = (f_open / f_out - 1) * 1e6
    mid = 0.5 * (T_FOPEN + t_close)
    r["f_open_halves_ppm"] = (
        (ms.edge_frequency(ck_r, T_FOPEN, mid) / f_out - 1) * 1e6,
        (ms.edge_frequency(ck_r, mid, t_close) / f_out - 1) * 1e6)
    # the divider's calibration release: release to first fb edge
    r["div_release_to_fb_s"] = float(fb_r[fb_r > rst_r[0]][0] - rst_r[0])
    # phase error at the PFD, a value a reference cycle, from closing on
    k, t_ref, pe = ms.phase_error_trace(ref_r, fb_r, t_close, F_REF)
    r["trace"] = list(zip(k.tolist(), t_ref.tolist(), pe.tolist()))
    r["first_pe_s"] = float(pe[0])
    last20 = t_ref >= t_end - 20 / F_REF
    if last20.sum() < 19:
        raise ms.MeasureError("fewer than 19 ref edges in the last 20 cycles")
    r["static_offset_s"] = float(pe[last20].mean())
    r["drift_s"] = ms.phase_drift(t_ref[last20], pe[last20])
    # lock, settling, spur
    r["lock_err_ps"] = ms.lock_error(ck_r, f_out, t_end, 20, F_REF) * 1e12
    settled = ms.settle_time(ck_r, f_out, t_close, t_end, 30e-12, 20, F_REF)
    r["settled_at_us"] = None if settled is None else (settled - t_close) * 1e6
    r["settled_in_time"] = bool(settled is not None and settled <= t_end - 40 / F_REF)
    r["ref_spur_dbc"] = ms.ref_spur_dbc(ck_r, ck_f, f_out, F_REF, t_end, 40)
    # pump input pulses in lock, last 20 reference cycles
    t20 = t_end - 20 / F_REF
    for name in ("up", "dn"):
        wdt = ms.pulse_widths(t, w[f"v(xa.{name})"], vh, t20, t_end)
        if wdt.size < 19:
            raise ms.MeasureError(f"{name}: {wdt.size} pulses in the last 20 "
                                  "reference cycles")
        r[f"{name}_width_s"] = float(wdt.mean())
        r[f"{name}_width_spread_s"] = float(wdt.max() - wdt.min())
    # power, last 40 reference cycles
    t40 = t_end - 40 / F_REF
    share = {}
    for sup in SUPPLIES:
        share[sup] = ms.average_power(t, vdd, -w[f"i(vdd_{sup})"], t40, t_end) * 1e3
    r["power_mw"] = sum(share.values())
    r["power_share_mw"] = share
    # the control voltage and its common mode
    # (time averages: the steps are shorter at the pump's pulses)
    vcp, vcn = w["v(xa.vcp)"], w["v(xa.vcn)"]
    r["vctl_settled"] = ms.time_average(t, vcp - vcn, t40, t_end)
    r["vcm_settled"] = ms.time_average(t, (vcp + vcn) / 2, t40, t_end)
    r["vctl_open"] = ms.time_average(t, vcp - vcn, t_close - 32e-9, t_close)
    r["vcm_open"] = ms.time_average(t, (vcp + vcn) / 2, t_close - 32e-9, t_close)
    r["vctl_c1_settled"] = ms.time_average(
        t, w[f"v({c1[0]})"] - w[f"v({c1[1]})"], t40, t_end)
    r["vctl_delta_mv"] = (r["vctl_settled"] - vctl_preset) * 1e3
    return r


def report(r, out=sys.stderr):
    """The run's figures, one a line, for the log."""
    lines = [
        f"cells used: {r['cells']}",
        f"band {r['band']}, vctl preset {r['vctl_preset']:+.4f} V",
        f"f_open {r['f_open_hz'] / 1e6:.4f} MHz ({r['f_open_err_ppm']:+.0f} ppm; "
        f"halves {r['f_open_halves_ppm'][0]:+.0f} / {r['f_open_halves_ppm'][1]:+.0f} ppm)",
        f"open: vctl {r['vctl_open']:+.4f} V, common mode {r['vcm_open']:.4f} V",
        f"divider release to first fb {r['div_release_to_fb_s'] * 1e9:.3f} ns",
        f"closed at {r['t_close_s'] * 1e9:.3f} ns; first fb - ref {r['first_pe_s'] * 1e12:+.1f} ps",
        f"settled at {r['settled_at_us']} us after closing; in time: {r['settled_in_time']}",
        f"lock error {r['lock_err_ps']:.3f} ps; spur {r['ref_spur_dbc']:.2f} dBc",
        f"static offset {r['static_offset_s'] * 1e12:+.2f} ps; drift over the last "
        f"20 cycles {r['drift_s'] * 1e12:+.2f} ps",
        f"up {r['up_width_s'] * 1e12:.1f} ps (spread {r['up_width_spread_s'] * 1e12:.1f}), "
        f"dn {r['dn_width_s'] * 1e12:.1f} ps (spread {r['dn_width_spread_s'] * 1e12:.1f})",
        f"vctl settled {r['vctl_settled']:+.4f} V ({r['vctl_delta_mv']:+.1f} mV from preset; "
        f"C1 {r['vctl_c1_settled']:+.4f} V); common mode {r['vcm_settled']:.4f} V",
        "power " + ", ".join(f"{k} {v:.3f}" for k, v in r["power_share_mw"].items())
        + f" mW; total {r['power_mw']:.3f} mW",
        f"wall {r['wall_s']:.0f} s",
    ]
    for ln in lines:
        print(ln, file=out, flush=True)
