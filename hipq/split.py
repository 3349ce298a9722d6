"""The split loop: the settling run and ten reference cycles on transistors.

The settling run keeps bias, PFD, pump and filter as transistors (hipq_analog
less its ring, buffers and divider, cut from cells/hipq_analog.spice so that
the instance lines stay in one place) and closes the loop through an XSPICE
oscillator and divider fitted at the corner. The ten-cycle run is the whole
hipq_analog deck of hipq.tloop, started in lock from the settling run's end
with the control corrected for the transistor ring's own offset, read from a
short open run of the same deck.
"""
from __future__ import annotations

import math
import re
import time
from pathlib import Path

import numpy as np

from hipq import benchlib as bl
from hipq import loopgain as lg
from hipq import measure as ms
from hipq import tloop

ROOT = Path(__file__).resolve().parent.parent
ANALOG = ROOT / "cells/hipq_analog.spice"
F_REF = 50e6
N = 16
T_STEP = 250e-12         # largest step: the ring and divider are events (50 ps: trace within 3.1 ps)
T_LOGIC = tloop.T_LOGIC
S_OPEN = 30e-9           # the pause: ref high and flat (edges at 1 and 11 ns mod 20)
T_CLOSE_MAX = 61.5e-9    # the close lands between 41.3 and 61.3 ns
T_SETTLE = tloop.T_LOOP  # settling plus 40 reference cycles, as the whole loop
CYCLES = 10              # the transistor run's closed reference cycles
RSTN_RISE = 1e-9         # the transistor run's divider runs from here
S_TEN = 45e-9            # its pause: ring settled since 16 ns; 23 cycles from there give
                         # a frequency whose starts cover a whole fb period (open_frequency)
T_PAIR_MAX = S_TEN + 21.6e-9  # its first pair: 1.5 to 21.5 ns after the pause
OFFSET = 35e-12          # the kick: the transistor run's first fb edge this late against
                         # the lock (the bench's default; benches/pll.py reads another)
SIGN_MIN = 10e-12        # a smaller first error has no sign to judge
RING_LAST = 4            # its later window: the last reference cycles of the ten
# The least move of ck0's frequency between the two windows, in the kick's
# direction: about a fifth of the pump's answer to a 35 ps kick over the
# last four of ten cycles (90 to 120 ppm from the loop's linear values at
# a Kvco of 70 to 110 MHz/V), and far above the windows' reading scatter
RING_MOVE_MIN = 20e-6
# fb - ref after the ten cycles must have come this much closer to the lock
# than the kick: the reading's scatter is well under 1 ps, and the loop's
# linear values take a 35 ps kick to under 5 ps in ten cycles
PHASE_MIN = 5e-12
OPEN_MAX = 0.01          # an open ring further than this from f_out has no correction
OPEN_SPAN_MIN = 4        # least span (cycles) of an open frequency reading
CORE = ("xbias", "xpfd", "xcp", "xlf")
# gate capacitance of the ring's 01v8 control devices: toxe 4.23 nm
COX = 3.9 * 8.854e-12 / 4.23e-9      # F/m2
COV = 2 * 2e-11                      # F/m of width, both overlaps
MIM_F_PER_UM2 = 2e-15


def log(msg):
    tloop.log(msg)


# ---------------------------------------------------------------------------
# The deck's parts


def core_subckt(analog=ANALOG, name="hipq_analog_core"):
    """hipq_analog with only its bias, PFD, pump and filter, under `name`
    and the same ports: the ring's control nets and fb are its inner nets
    and port, reached from the bench."""
    try:
        text = Path(analog).read_text()
    except OSError as exc:
        raise bl.BenchError(f"cannot read {analog}: {exc}") from exc
    body = bl.subckt_body(text, "hipq_analog")
    head = body[0].split()
    out = [" ".join([".subckt", name] + head[2:])]
    found = set()
    for line in body[1:-1]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() in CORE:
            out.append(line)
            found.add(words[0].lower())
    missing = set(CORE) - found
    if missing:
        raise bl.BenchError(f"{analog}: hipq_analog lacks {sorted(missing)}")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"


def _param(words, key, default=None):
    for w in words:
        if "=" in w:
            k, v = w.split("=", 1)
            if k.lower() == key:
                return lg.parse_value(v)
    if default is None:
        raise bl.BenchError(f"no {key} in {' '.join(words[:3])} ...")
    return default


def ring_control_cap(netlist):
    """The ring's load on vcp and on vcn (F, a side): the gate capacitance
    of its devices whose gate is the net (Cox W L and both overlaps, an
    estimate) and every capacitor of the ring's netlist on the net (an
    extracted ring's wiring)."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as exc:
        raise bl.BenchError(f"cannot read {netlist}: {exc}") from exc
    body = bl.subckt_body(text, "hipq_ring")
    cap = {"vcp": 0.0, "vcn": 0.0}
    gates = {"vcp": 0, "vcn": 0}
    for line in body[1:-1]:
        words = line.split()
        if not words:
            continue
        kind = words[0][0].lower()
        if kind == "x" and len(words) > 5 and "fet" in words[5].lower():
            gate = words[2]
            if gate in cap:
                w = _param(words, "w") * 1e-6
                length = _param(words, "l") * 1e-6
                mult = _param(words, "m", 1.0) * _param(words, "mult", 1.0)
                cap[gate] += mult * (COX * w * length + COV * w)
                gates[gate] += 1
        elif kind == "c" and len(words) > 3:
            for net in cap:
                if net in words[1:3]:
                    cap[net] += lg.parse_value(words[3])
    if not (gates["vcp"] and gates["vcn"]):
        raise bl.BenchError(f"{netlist}: hipq_ring has no gate on vcp or vcn")
    return cap


def mim_side(c_farads):
    """The side (um) of a square kit MIM of about c_farads:
    C = 2 fF/um2 x (w + 0.15)(l + 0.15) at nominal (benchlib.LANE_MIM_UM)."""
    if not (math.isfinite(c_farads) and c_farads > 0):
        raise bl.BenchError(f"no capacitance to draw: {c_farads}")
    return math.sqrt(c_farads / MIM_F_PER_UM2) - 0.15


def oscillator(points, df_ppm, inst="aring", ctl="%vd(xa.vcp xa.vcn)", out="ring_d"):
    """The behavioural ring: an XSPICE d_osc on the band's table (vctl, Hz)
    times (1 + df_ppm 1e-6), linear between the points and continued past
    the end segments (as the model's ring). Its delays are set, though
    ngspice's d_osc schedules its edges from the phase alone."""
    v, f = lg.band_table(points)
    scale = 1 + 1e-6 * float(df_ppm)
    cntl = " ".join(f"{x:.6g}" for x in v)
    freq = " ".join(f"{x * scale:.10g}" for x in f)
    return (f"{inst} {ctl} {out} ring_osc\n"
            f".model ring_osc d_osc(cntl_array=[{cntl}] freq_array=[{freq}] "
            "duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)\n")


def divider(delay, n=N, inst="adiv", clk="ring_d", out="fb_d"):
    """The behavioural divider: XSPICE d_fdiv by n, clock edge to fb edge
    `delay` (the fitted divider's)."""
    if not (math.isfinite(delay) and 0 < delay < 2e-9):
        raise bl.BenchError(f"divider delay {delay} s is out of range")
    return (f"{inst} {clk} {out} div_n\n"
            f".model div_n d_fdiv(div_factor={n} high_cycles={n // 2} i_count=0 "
            f"rise_delay={delay:.6g} fall_delay={delay:.6g} freq_in_load=0)\n")


def bridge(vdd, digital, analog, edge, name):
    """dac_bridge of digital nets onto analog nodes with `edge` s ramps."""
    return (f"a{name} [{' '.join(digital)}] [{' '.join(analog)}] {name}\n"
            f".model {name} dac_bridge(out_low=0 out_high={vdd:.4f} "
            f"out_undef={vdd / 2:.4f} input_load=0 t_rise={edge:.6g} t_fall={edge:.6g})\n")


def vcd_rises(path, name):
    """Rising edges (s) of the one-bit variable `name` in a VCD file as
    ngspice's eprvcd writes it: its timescale, one $var line for the name,
    #time lines rising, value changes such as 1! or 0!. A missing file,
    variable or timescale, an unknown value or a garbled line raises
    MeasureError."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ms.MeasureError(f"{path}: cannot read: {exc}") from exc
    scale = None
    m = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if m:
        scale = int(m.group(1)) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9,
                                   "ps": 1e-12, "fs": 1e-15}[m.group(2)]
    if scale is None:
        raise ms.MeasureError(f"{path}: no timescale")
    ids = re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text)
    code = [i for i, n in ids if n == name]
    if len(code) != 1:
        raise ms.MeasureError(f"{path}: {len(code)} one-bit variables named {name}")
    code = code[0]
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise ms.MeasureError(f"{path}: no $enddefinitions")
    now, last, level, rises = None, None, None, []
    for raw in body[1].split("\n")[1:]:
        s = raw.strip()
        if not s or s.startswith("$"):
            continue
        if s.startswith("#"):
            if not re.fullmatch(r"#\d+", s):
                raise ms.MeasureError(f"{path}: garbled time {s!r}")
            now = int(s[1:]) * scale
            if last is not None and now <= last:
                raise ms.MeasureError(f"{path}: time does not rise at {s}")
            last = now
            continue
        if s[1:] != code:
            if re.fullmatch(r"[01xzXZ]\S+", s):
                continue
            raise ms.MeasureError(f"{path}: garbled line {s!r}")
        if s[0] not in "01":
            raise ms.MeasureError(f"{path}: {name} is {s[0]!r} at {now}")
        new = int(s[0])
        if level == 0 and new == 1 and now is not None:
            rises.append(now)
        level = new
    if not rises:
        raise ms.MeasureError(f"{path}: {name} never rises")
    return np.array(rises)


# ---------------------------------------------------------------------------
# The settling run


def settling_deck(c, band, points, vctl, df_ppm, div_delay, phase_err, core_path,
                  wr, vcd, t_loop=T_SETTLE):
    vdd = c["vdd"]
    vh = vdd / 2
    vcm = tloop.VCM_SHARE * vdd
    t_stop = T_CLOSE_MAX + t_loop
    p1, p0, s = tloop.divider_bits(N)
    c1p, c1n = tloop.c1_nodes(c["netlist"])
    load = ring_control_cap(c["netlist"])
    d = bl.frame(c, f"HIPQ settling run at N = {N}, band {band}: transistor bias, PFD, "
                 "pump and filter; behavioural ring and divider")
    d += f".include {core_path}\n"
    d += bl.clock_driver()
    for sup in ("bias", "cp", "pfd"):
        d += f"vdd_{sup} vdd_{sup} 0 {vdd}\n"
    d += f"vdd_tb vdd_tb 0 {vdd}\n"
    d += (f"vref_s ref_s 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)\n"
          "xrefdrv vdd_tb 0 ref_s ref_i tb_clkdrv\n"
          "xrefdrv2 vdd_tb 0 ref_i ref tb_clkdrv\n")
    pins = [("bias_en", "bias_en", 1), ("arm", "arm", 0), ("pre1", "pre[1]", 0),
            ("pre0", "pre[0]", 0)]
    pins += [(f"trim{b}", f"trim[{b}]", tloop.TRIM >> b & 1) for b in (2, 1, 0)]
    for name, node, high in pins:
        d += bl.level_pin(name, node, high, vdd)
    d += (f"ven en_s 0 pulse(0 {vdd} 1 100p 100p 1 2)\n"
          "xren en_s en 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1\n"
          "cen en 0 5f\n")
    d += tloop.analog_instance("hipq_analog_core")
    d += "* the ring's control inputs, estimated from its control devices\n"
    for side in ("vcp", "vcn"):
        d += (f"xcring_{side} xa.{side} 0 sky130_fd_pr__cap_mim_m3_1 "
              f"w={mim_side(load[side]):.3f} l={mim_side(load[side]):.3f} mult=1\n")
    d += oscillator(points, df_ppm)
    d += divider(div_delay)
    # fb through two kit inverters into the PFD and the logic's input, as ref
    d += bridge(vdd, ["fb_d"], ["fb_s"], 100e-12, "fb_bridge")
    d += ("xfbdrv vdd_tb 0 fb_s fb_i tb_clkdrv\n"
          "xfbdrv2 vdd_tb 0 fb_i fb tb_clkdrv\n"
          "xfln fl fb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
          "xflp fl fb vdd_tb vdd_tb sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
          "cfl fl 0 3f\n")
    d += f".ic v(xa.vcp)={vcm + vctl / 2:.6f} v(xa.vcn)={vcm - vctl / 2:.6f}\n"
    isup = " ".join(f"i(vdd_{x})" for x in ("bias", "cp", "pfd"))
    vecs = (f"v(ref) v(fb) v(en) v(xa.up) v(xa.dn) v(xa.vcp) v(xa.vcn) "
            f"v({c1p}) v({c1n}) {isup}")
    est = 1 / (N * F_REF)
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vecs}
stop when time > {S_OPEN:.6g}
tran {T_STEP:.6g} {t_stop:.6g} 0 {T_STEP:.6g}
* the pause: fb's period and last edge, the last ref edge; the reference
* moved so that an fb edge comes phase_err after a ref edge, and en raised
* after the edges before that pair (the divider runs on: the pair is the
* PFD's first)
meas tran fa when v(fb)={vh} rise=1
meas tran fl when v(fb)={vh} rise=last
meas tran rl when v(ref)={vh} rise=last
let tfb = (fl - fa) / floor((fl - fa) / {N * est:.6g} + 0.5)
let rr = rl + 40n
let m = ceil((rr + {phase_err:.6g} - fl) / tfb)
let rsh = fl + m * tfb - {phase_err:.6g} - rr
let ten = rr + rsh - 20n
if ten < fl + (m - 1) * tfb
  let ten = fl + (m - 1) * tfb
end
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
let pen[2] = ten + {T_LOGIC:.6g} - 50p
let pen[3] = 100p
let pen[4] = 100p
let pen[5] = 1
let pen[6] = 2
alter @vref_s[pulse] = pr
alter @ven[pulse] = pen
let tend = ten + {T_LOGIC + t_loop:.6g}
print tfb rsh ten tend
delete all
stop when time > $&tend
resume
wrdata {wr} {vecs}
eprvcd ring_d > {vcd}
.endc
.end
"""
    return d, t_stop, load


def run_settling(c, band, points, vctl, df_ppm, div_delay, phase_err=1e-9,
                 t_loop=T_SETTLE, tag="settle"):
    """The settling run; returns measure_settling's figures with the run's
    wall time and the ring's load estimate."""
    core = c["dir"] / "hipq_analog_core.spice"
    core.write_text(core_subckt())
    wr = c["dir"] / f"{tag}.txt"
    vcd = c["dir"] / f"{tag}.vcd"
    deck, t_stop, load = settling_deck(c, band, points, vctl, df_ppm, div_delay,
                                       phase_err, core, wr, vcd, t_loop)
    path = c["dir"] / f"{tag}.sp"
    path.write_text(deck)
    t0 = time.monotonic()
    tloop.run_paused(path, c["dir"] / f"{tag}.log", pauses=2)
    wall = time.monotonic() - t0
    w = ms.read_wrdata(wr)
    log(f"{tag}: {w['time'][-1] * 1e6:.3f} us simulated in {wall:.0f} s")
    ring = vcd_rises(vcd, "ring_d")
    r = measure_settling(w, ring, c["vdd"], N * F_REF, tloop.c1_nodes(c["netlist"]))
    r["wall_s"] = wall
    r["ring_load_f"] = load
    return r


def measure_settling(w, ck_r, vdd, f_out, c1, f_ref=F_REF):
    """The settling run's figures from its record w and the behavioural
    ring's rising edges ck_r: lock error of those edges over the last 20
    reference cycles,
    the phase error at the PFD a reference cycle from the close, and the
    filter's state over the last 20 cycles (time averages), which the
    transistor run starts from."""
    need = ["time", "v(ref)", "v(fb)", "v(en)", "v(xa.up)", "v(xa.dn)",
            "v(xa.vcp)", "v(xa.vcn)", f"v({c1[0]})", f"v({c1[1]})"]
    missing = [k for k in need if k not in w]
    if missing:
        raise ms.MeasureError("the settling run's record lacks " + ", ".join(missing))
    t = w["time"]
    vh = vdd / 2
    t_end = float(t[-1])
    en_r = ms.crossings(t, w["v(en)"], vh, "rise")
    if en_r.size != 1:
        raise ms.MeasureError(f"en rose {en_r.size} times, not once")
    t_close = float(en_r[0])
    ck_r = ms._edges("ring", ck_r)
    if ck_r.size == 0 or ck_r[-1] < t_end - 2e-9 or ck_r[-1] > t_end:
        raise ms.MeasureError("the ring's edges do not reach the record's end")
    ref_r = ms.crossings(t, w["v(ref)"], vh, "rise")
    fb_r = ms.crossings(t, w["v(fb)"], vh, "rise")
    k, t_ref, pe = ms.phase_error_trace(ref_r, fb_r, t_close, f_ref)
    r = {"t_close_s": t_close, "t_end_s": t_end,
         "trace": list(zip(k.tolist(), t_ref.tolist(), pe.tolist())),
         "first_pe_s": float(pe[0])}
    last20 = t_ref >= t_end - 20 / f_ref
    if last20.sum() < 19:
        raise ms.MeasureError("fewer than 19 ref edges in the last 20 cycles")
    r["static_offset_s"] = float(pe[last20].mean())
    r["drift_s"] = ms.phase_drift(t_ref[last20], pe[last20])
    r["lock_err_ps"] = ms.lock_error(ck_r, f_out, t_end, 20, f_ref) * 1e12
    settled = ms.settle_time(ck_r, f_out, t_close, t_end, 30e-12, 20, f_ref)
    r["settled_at_us"] = None if settled is None else (settled - t_close) * 1e6
    t20 = t_end - 20 / f_ref
    for name in ("up", "dn"):
        wdt = ms.pulse_widths(t, w[f"v(xa.{name})"], vh, t20, t_end)
        if wdt.size < 19:
            raise ms.MeasureError(f"{name}: {wdt.size} pulses in the last 20 reference cycles")
        r[f"{name}_width_s"] = float(wdt.mean())
    r["end"] = {node: ms.time_average(t, w[f"v({node})"], t20, t_end)
                for node in ("xa.vcp", "xa.vcn", c1[0], c1[1])}
    r["vctl_settled"] = r["end"]["xa.vcp"] - r["end"]["xa.vcn"]
    r["vctl_c1_settled"] = r["end"][c1[0]] - r["end"][c1[1]]
    r["f_osc_end_hz"] = ms.edge_frequency(ck_r, t20, t_end)
    return r


def report_settling(r, out=None):
    lines = [
        f"closed at {r['t_close_s'] * 1e9:.3f} ns; first fb - ref {r['first_pe_s'] * 1e12:+.1f} ps",
        "settled (lock error under 30 ps from then on) " + (
            "never" if r["settled_at_us"] is None else f"{r['settled_at_us']:.3f} us after closing"),
        f"lock error {r['lock_err_ps']:.3f} ps (behavioural ring's edges, last 20 cycles)",
        f"static offset {r['static_offset_s'] * 1e12:+.2f} ps; drift over the last 20 cycles "
        f"{r['drift_s'] * 1e12:+.2f} ps; up {r['up_width_s'] * 1e12:.1f} ps, "
        f"dn {r['dn_width_s'] * 1e12:.1f} ps",
        f"vctl settled {r['vctl_settled']:+.5f} V, C1 {r['vctl_c1_settled']:+.5f} V; "
        "end state " + ", ".join(f"{k} {v:.5f} V" for k, v in r["end"].items()),
        f"ring's load estimate vcp {r['ring_load_f']['vcp'] * 1e15:.2f} fF, "
        f"vcn {r['ring_load_f']['vcn'] * 1e15:.2f} fF; wall {r['wall_s']:.0f} s",
    ]
    for ln in lines:
        log("settling run: " + ln)


# ---------------------------------------------------------------------------
# Ten reference cycles on transistors alone


def ten_cycle_deck(c, band, end, phase_err, wr, cycles=CYCLES):
    """The whole hipq_analog deck (hipq.tloop's circuit) with the filter
    preset to `end` ({node: V}) and the divider running from RSTN_RISE. At
    S_TEN it pauses: the reference is moved so that the first fb edge at
    least 1.5 ns ahead comes phase_err after a ref edge (the ring's period
    since 16 ns gives the fb edges ahead), and en rises after the edges
    before that pair; the run stops `cycles` reference cycles after it.
    Returns the deck and its longest stop time."""
    vdd = c["vdd"]
    vh = vdd / 2
    vctl = end["xa.vcp"] - end["xa.vcn"]
    t_stop = T_PAIR_MAX + cycles / F_REF + 2e-9
    d = tloop.loop_body(c, band, vctl, N, tloop.OPTIONS, preset=dict(end),
                        rstn_rise=RSTN_RISE, title="HIPQ ten reference cycles on transistors")
    vecs = tloop.loop_vectors(c)
    est = 1 / (N * F_REF)
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vecs}
stop when time > {S_TEN:.6g}
tran {tloop.T_STEP:.6g} {t_stop:.6g} 0 {tloop.T_STEP:.6g}
meas tran oa when v(ck0)={vh} rise=1 td={tloop.T_FOPEN:.6g}
meas tran ol when v(ck0)={vh} rise=last
meas tran fl when v(fb)={vh} rise=last
meas tran rl when v(ref)={vh} rise=last
let per = (ol - oa) / floor((ol - oa) / {est:.6g} + 0.5)
let tfb = {N} * per
let m = ceil(({S_TEN + 1.5e-9:.6g} + {phase_err:.6g} - fl) / tfb)
let tr = fl + m * tfb - {phase_err:.6g}
let rsh = tr - rl - 20n * floor((tr - rl) / 20n)
let ten = tr - 20n
if ten < fl + (m - 1) * tfb
  let ten = fl + (m - 1) * tfb
end
if ten < {S_TEN + 0.2e-9:.6g}
  let ten = {S_TEN + 0.2e-9:.6g}
end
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
let pen[2] = ten + {T_LOGIC:.6g} - 50p
let pen[3] = 100p
let pen[4] = 100p
let pen[5] = 1
let pen[6] = 2
alter @vref_s[pulse] = pr
alter @ven[pulse] = pen
let tend = tr + {cycles / F_REF + 2e-9:.6g}
print per tr rsh ten tend
delete all
stop when time > $&tend
resume
wrdata {wr} {vecs}
.endc
.end
"""
    return d, t_stop


def run_ten_cycles(c, band, end, phase_err, tag="tencycles"):
    """Ten reference cycles on transistors alone (ten_cycle_deck). Returns
    (record, wall s)."""
    wr = c["dir"] / f"{tag}.txt"
    deck, t_stop = ten_cycle_deck(c, band, end, phase_err, wr)
    path = c["dir"] / f"{tag}.sp"
    path.write_text(deck)
    t0 = time.monotonic()
    tloop.run_paused(path, c["dir"] / f"{tag}.log", pauses=2)
    wall = time.monotonic() - t0
    w = ms.read_wrdata(wr)
    log(f"{tag}: {w['time'][-1] * 1e9:.1f} ns simulated in {wall:.0f} s")
    return w, wall


# ---------------------------------------------------------------------------
# The open start: the ten-cycle deck to its pause, the ring's own offset


def open_deck(c, band, end, wr):
    """The ten-cycle run's circuit (ten_cycle_deck's loop_body, the same
    preset) run open, en low, to S_TEN, its pause."""
    vctl = end["xa.vcp"] - end["xa.vcn"]
    d = tloop.loop_body(c, band, vctl, N, tloop.OPTIONS, preset=dict(end),
                        rstn_rise=RSTN_RISE, title="HIPQ ten-cycle deck, open to its pause")
    vecs = "v(ck0) v(xa.vcp) v(xa.vcn)"
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vecs}
tran {tloop.T_STEP:.6g} {S_TEN:.6g} 0 {tloop.T_STEP:.6g}
wrdata {wr} {vecs}
.endc
.end
"""
    return d


def run_open(c, band, end, points, tag="openstart"):
    """The open start (open_deck) and its reading (measure_open), with the
    run's wall time under wall_s."""
    wr = c["dir"] / f"{tag}.txt"
    path = c["dir"] / f"{tag}.sp"
    path.write_text(open_deck(c, band, end, wr))
    t0 = time.monotonic()
    tloop.run_paused(path, c["dir"] / f"{tag}.log", pauses=0)
    wall = time.monotonic() - t0
    w = ms.read_wrdata(wr)
    log(f"{tag}: {w['time'][-1] * 1e9:.1f} ns simulated in {wall:.0f} s")
    r = measure_open(w, c["vdd"], points, end["xa.vcp"] - end["xa.vcn"], N * F_REF)
    r["wall_s"] = wall
    return r


def measure_open(w, vdd, points, vctl_preset, f_out, t_from=tloop.T_FOPEN):
    """The transistor ring's offset from an open record: ck0's frequency
    f_open over [t_from, end] (open_frequency on its rising edges, cubic
    crossings) and the mean control vctl_open over the same edges; Kvco is
    the slope of the band's table at vctl_open. The correction of the
    preset is dv = (f_out - f_open) / Kvco. The control's own drift in
    the open deck (vctl_open against the preset) is left in f_open: the
    ten-cycle run's open part repeats it (tt, run of 2026-12-22 07:03: a
    correction that took it out left +57 ppm at the first pair, where the
    drift explained +62)."""
    need = ["time", "v(ck0)", "v(xa.vcp)", "v(xa.vcn)"]
    missing = [k for k in need if k not in w]
    if missing:
        raise ms.MeasureError("the open record lacks " + ", ".join(missing))
    t = w["time"]
    ck = ms.crossings_cubic(t, w["v(ck0)"], vdd / 2, "rise")
    f_open, e0, e1 = open_frequency(ck, t_from, t[-1])
    vctl = w["v(xa.vcp)"] - w["v(xa.vcn)"]
    vctl_open = ms.time_average(t, vctl, e0, e1)
    try:
        f_fit = lg.freq_at(points, vctl_open)
        kvco = lg.lock_point(points, f_fit)[1]
    except lg.LoopError as exc:
        raise ms.MeasureError(f"no Kvco at the open control {vctl_open:+.4f} V: {exc}") from exc
    if abs(f_open / f_out - 1) > OPEN_MAX:
        raise ms.MeasureError(f"the open ring runs {f_open / 1e6:.3f} MHz, more than "
                              f"{OPEN_MAX:.0%} from {f_out / 1e6:.1f} MHz")
    return {"f_open_hz": f_open, "vctl_open": vctl_open, "vctl_preset": vctl_preset,
            "kvco_hz_v": kvco, "f_fit_hz": f_fit,
            "offset_ppm": (f_open / f_out - 1) * 1e6,
            "fit_offset_ppm": (f_open / f_fit - 1) * 1e6,
            "dv": (f_out - f_open) / kvco, "cycles": int(round((e1 - e0) * f_open))}


def corrected_preset(end, c1_nodes, dv):
    """The preset moved by dv differentially: vcp and C1's plus side up by
    dv/2, vcn and C1's minus side down by dv/2; the common mode stays."""
    keys = ("xa.vcp", "xa.vcn", c1_nodes[0], c1_nodes[1])
    missing = [k for k in keys if k not in end]
    if missing or not math.isfinite(dv):
        raise bl.BenchError(f"no preset to correct: missing {missing}, dv {dv}")
    out = dict(end)
    for k, sign in zip(keys, (1, -1, 1, -1)):
        out[k] = end[k] + sign * dv / 2
    return out


def open_frequency(edges, t0, t1, n=N):
    """ck0's frequency over the open cycles in [t0, t1]: span_frequency with
    n starts (a whole fb period of them, so that the divider's pattern,
    which repeats every n ring cycles, cancels) and the rest of the edges
    as the span. Returns (Hz, first edge, last edge). Fewer than
    n + OPEN_SPAN_MIN edges raise MeasureError."""
    e = ms._edges("edges", edges)
    e = e[(e >= t0) & (e <= t1)]
    span = e.size - n
    if span < OPEN_SPAN_MIN:
        raise ms.MeasureError(f"{e.size} open cycles in [{t0:g}, {t1:g}], "
                              f"need {n + OPEN_SPAN_MIN}")
    return span_frequency(e, t0, span, n), float(e[0]), float(e[-1])


def cycle_counts(clock_edges, fb_edges):
    """Rising clock edges in each fb period [fb_k, fb_k+1): one count for
    each pair of consecutive fb edges."""
    ck = ms._edges("clock", clock_edges)
    fb = ms._edges("fb", fb_edges)
    if fb.size < 2:
        raise ms.MeasureError(f"{fb.size} fb edges: no fb period to count")
    return [int(np.count_nonzero((ck >= a) & (ck < b))) for a, b in zip(fb[:-1], fb[1:])]


def count_errors(counts, n, least):
    """fb periods whose count is not n; fewer than `least` periods raise
    MeasureError."""
    if len(counts) < least:
        raise ms.MeasureError(f"{len(counts)} fb periods counted, need {least}")
    return sum(1 for k in counts if k != n)


def correction(t, vctl, vctl_c1, c1, c2, t_a, t_b):
    """The filter's differential charge and C1's differential move over
    [t_a, t_b]: (C2 dvctl + C1 dvctl_c1, dvctl_c1), in C and V. The pump
    is the filter's only source of differential charge."""
    for name, x in (("c1", c1), ("c2", c2)):
        if not (math.isfinite(x) and x > 0):
            raise ms.MeasureError(f"{name} must be positive, not {x}")
    t, v = ms._waveform(t, vctl)
    t, v1 = ms._waveform(t, vctl_c1)
    if not (t[0] <= t_a < t_b <= t[-1]):
        raise ms.MeasureError(f"[{t_a:g}, {t_b:g}] is not inside the record")
    dv = float(np.interp(t_b, t, v) - np.interp(t_a, t, v))
    dv1 = float(np.interp(t_b, t, v1) - np.interp(t_a, t, v1))
    return c2 * dv + c1 * dv1, dv1


def sign_errors(offset, dq, dc1, least=SIGN_MIN):
    """How many of the pump's net charge dq and C1's move dc1 lack the sign
    of the phase offset (fb late against the lock: positive, the control
    must rise). An offset under `least` has no sign to judge."""
    offset = float(offset)
    if not (math.isfinite(offset) and abs(offset) >= least):
        raise ms.MeasureError(f"offset {offset * 1e12:.1f} ps is too small to judge a sign")
    want = 1.0 if offset > 0 else -1.0
    errors = 0
    for x in (dq, dc1):
        x = float(x)
        if not math.isfinite(x):
            raise ms.MeasureError("the correction is not finite")
        if np.sign(x) != want:
            errors += 1
    return errors


def span_frequency(edges, t_start, span, starts):
    """ck0's mean frequency: span cycles over the mean time they take, from
    each of `starts` consecutive rising edges, the first at or after
    t_start. With span and starts whole reference cycles of edges the
    starts cover whole reference cycles, so the pump's pattern in each
    reference cycle cancels. Consecutive edges must be consecutive cycles
    (edge_frequency's test)."""
    e = ms._edges("edges", edges)
    for name, x in (("span", span), ("starts", starts)):
        if int(x) != x or x < 1:
            raise ms.MeasureError(f"{name} must be a whole number >= 1, not {x}")
    span, starts = int(span), int(starts)
    e = e[e >= t_start][:span + starts]
    if e.size < span + starts:
        raise ms.MeasureError(f"{e.size} edges from {t_start:g} s, need {span + starts}")
    ms.edge_frequency(e, e[0], e[-1], min_cycles=span)
    return float(span / np.mean(e[span:] - e[:-span]))


def ring_sign_errors(offset, f_first, f_last, pe_end, least=RING_MOVE_MIN,
                     closer=PHASE_MIN):
    """The correction judged at the ring: (errors, move). offset: the first
    fb - ref against the lock (fb late: positive, the ring must speed up);
    f_first, f_last: ck0's frequency over the open cycles before the first
    pair and over the last cycles; pe_end: fb - ref against the lock after
    the cycles. One error if the frequency moved by less than `least`
    (a share) in the offset's direction, one if |pe_end| is not at least
    `closer` (s) below |offset|."""
    offset = float(offset)
    if not (math.isfinite(offset) and abs(offset) >= SIGN_MIN):
        raise ms.MeasureError(f"offset {offset * 1e12:.1f} ps is too small to judge a sign")
    for name, x in (("f_first", f_first), ("f_last", f_last)):
        ms._positive(name, x)
    pe_end = float(pe_end)
    if not math.isfinite(pe_end):
        raise ms.MeasureError("fb - ref after the cycles is not finite")
    move = float(f_last) / float(f_first) - 1
    want = 1.0 if offset > 0 else -1.0
    errors = int(want * move < least) + int(abs(pe_end) > abs(offset) - closer)
    return errors, move


def measure_ten(w, vdd, points, c1_nodes, c1, c2, pe_lock, f_ref=F_REF, n=N,
                cycles=CYCLES):
    """The ten-cycle run's figures: the count in every fb period after the
    close; the sign errors of the correction against the offset from the
    lock (pe_lock: the settling run's static offset), at the pump (the
    first cycle's filter charge and C1's move) and at the ring (ck0's
    frequency over the last RING_LAST reference cycles against the open
    cycles from tloop.T_FOPEN to the first pair, and fb - ref after
    `cycles` cycles); and
    the reference spur, power and ring frequency over the `cycles`
    reference cycles from the first pair at the PFD."""
    need = ["time", "v(ck0)", "v(ref)", "v(fb)", "v(en)", "v(xa.vcp)", "v(xa.vcn)",
            f"v({c1_nodes[0]})", f"v({c1_nodes[1]})"]
    need += [f"i(vdd_{sup})" for sup in tloop.SUPPLIES]
    missing = [k for k in need if k not in w]
    if missing:
        raise ms.MeasureError("the ten-cycle run's record lacks " + ", ".join(missing))
    t = w["time"]
    vh = vdd / 2
    f_out = n * f_ref
    en_r = ms.crossings(t, w["v(en)"], vh, "rise")
    if en_r.size != 1:
        raise ms.MeasureError(f"en rose {en_r.size} times, not once")
    t_close = float(en_r[0])
    ck_r = ms.crossings(t, w["v(ck0)"], vh, "rise")
    ck_f = ms.crossings(t, w["v(ck0)"], vh, "fall")
    ref_r = ms.crossings(t, w["v(ref)"], vh, "rise")
    fb_r = ms.crossings(t, w["v(fb)"], vh, "rise")
    k, t_ref, pe = ms.phase_error_trace(ref_r, fb_r, t_close, f_ref)
    t0 = float(t_ref[0])
    t1 = t0 + cycles / f_ref
    if t[-1] < t1 or k.size <= cycles:
        raise ms.MeasureError(f"the record ends {(t[-1] - t0) * 1e9:.1f} ns after the "
                              f"first pair, before {cycles} reference cycles")
    r = {"t_close_s": t_close, "t0_s": t0, "t1_s": t1, "first_pe_s": float(pe[0]),
         "trace": list(zip(k.tolist(), t_ref.tolist(), pe.tolist()))}
    fb_in = fb_r[fb_r > t_close]
    r["counts"] = cycle_counts(ck_r, fb_in)
    r["count_errors"] = count_errors(r["counts"], n, cycles)
    vctl = w["v(xa.vcp)"] - w["v(xa.vcn)"]
    vctl_c1 = w[f"v({c1_nodes[0]})"] - w[f"v({c1_nodes[1]})"]
    t_a = min(t_ref[0], fb_in[0]) - 0.5e-9
    t_b = min(t_ref[1], fb_in[1]) - 0.5e-9
    r["offset_s"] = r["first_pe_s"] - pe_lock
    r["dq_c"], r["dc1_v"] = correction(t, vctl, vctl_c1, c1, c2, t_a, t_b)
    r["pump_errors"] = sign_errors(r["offset_s"], r["dq_c"], r["dc1_v"])
    # the ring: the open cycles before the first pair, the last cycles
    ck_c = ms.crossings_cubic(t, w["v(ck0)"], vh, "rise")
    r["f_open_hz"], e0, e1 = open_frequency(ck_c, tloop.T_FOPEN, t_a, n)
    r["vctl_open"] = ms.time_average(t, vctl, e0, e1)
    r["f_fit_open_hz"] = lg.freq_at(points, r["vctl_open"], extrapolate=True)
    r["f_last_hz"] = span_frequency(ck_c, t1 - RING_LAST / f_ref - 0.5 / f_out,
                                    n * (RING_LAST - 1), n)
    r["pe_end_s"] = float(pe[cycles]) - pe_lock
    r["ring_errors"], r["ring_move"] = ring_sign_errors(
        r["offset_s"], r["f_open_hz"], r["f_last_hz"], r["pe_end_s"])
    r["sign_errors"] = r["pump_errors"] + r["ring_errors"]
    r["ref_spur_dbc"] = ms.ref_spur_dbc(ck_r, ck_f, f_out, f_ref, t1, cycles)
    share = {sup: ms.average_power(t, vdd, -w[f"i(vdd_{sup})"], t0, t1) * 1e3
             for sup in tloop.SUPPLIES}
    r["power_share_mw"] = share
    r["power_mw"] = sum(share.values())
    r["f_ring_hz"] = span_frequency(ck_c, t0 - 0.5 / f_out, n * (cycles - 1), n)
    r["vctl_mean"] = ms.time_average(t, vctl, t0, t1)
    r["f_fit_hz"] = lg.freq_at(points, r["vctl_mean"], extrapolate=True)
    r["fit_ferr_pct"] = abs(r["f_fit_hz"] / r["f_ring_hz"] - 1) * 100
    return r


def report_ten(r, f_out=N * F_REF):
    lines = [
        f"closed at {r['t_close_s'] * 1e9:.3f} ns; first fb - ref {r['first_pe_s'] * 1e12:+.1f} ps, "
        f"{r['offset_s'] * 1e12:+.1f} ps against the settling run's lock",
        "ring cycles per fb period: " + " ".join(str(x) for x in r["counts"])
        + f" ({r['count_errors']} wrong)",
        f"first cycle's correction: filter charge {r['dq_c'] * 1e15:+.3f} fC, "
        f"C1 {r['dc1_v'] * 1e6:+.2f} uV differential ({r['pump_errors']} of 2 of the wrong sign)",
        f"the ring: ck0 {r['f_open_hz'] / 1e6:.5f} MHz open before the first pair "
        f"({(r['f_open_hz'] / f_out - 1) * 1e6:+.1f} ppm from {f_out / 1e6:.0f} MHz, the residual) "
        f"at {r['vctl_open']:+.5f} V (the fit {r['f_fit_open_hz'] / 1e6:.5f} MHz), "
        f"{r['f_last_hz'] / 1e6:.5f} MHz over the last {RING_LAST} cycles: "
        f"{r['ring_move'] * 1e6:+.1f} ppm (least {RING_MOVE_MIN * 1e6:.0f} ppm in the kick's "
        f"direction); fb - ref after {CYCLES} cycles {r['pe_end_s'] * 1e12:+.1f} ps against "
        f"the lock ({r['ring_errors']} of 2 wrong)",
        f"sign errors {r['sign_errors']}: pump {r['pump_errors']}, ring {r['ring_errors']}",
        "fb - ref at the PFD: " + " ".join(f"{e * 1e12:+.1f}" for _, _, e in r["trace"]) + " ps",
        f"spur {r['ref_spur_dbc']:.2f} dBc (slow phase trend removed); power " + ", ".join(
            f"{k} {v:.3f}" for k, v in r["power_share_mw"].items())
        + f" mW; total {r['power_mw']:.3f} mW",
        f"ck0 {r['f_ring_hz'] / 1e6:.5f} MHz at vctl {r['vctl_mean']:+.5f} V, the fit "
        f"{r['f_fit_hz'] / 1e6:.5f} MHz ({100 * (r['f_fit_hz'] / r['f_ring_hz'] - 1):+.4f} %)",
    ]
    for ln in lines:
        log("ten transistor cycles: " + ln)


def report_open(r):
    log(f"open start: ck0 {r['f_open_hz'] / 1e6:.5f} MHz over {r['cycles']} cycles, "
        f"{r['offset_ppm']:+.1f} ppm from 800 MHz, at mean vctl {r['vctl_open']:+.5f} V "
        f"(preset {r['vctl_preset']:+.5f} V), where the fit says {r['f_fit_hz'] / 1e6:.5f} MHz "
        f"({r['fit_offset_ppm']:+.1f} ppm); Kvco {r['kvco_hz_v'] / 1e6:.2f} MHz/V, "
        f"correction dv {r['dv'] * 1e3:+.3f} mV; wall {r['wall_s']:.0f} s")
