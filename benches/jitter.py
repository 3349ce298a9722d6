#!/usr/bin/env python3
"""Jitter bench: HIPQ's random-jitter estimate at 800 MHz (N = 16).

A signoff command bench; its row is held at ss_hot, and it runs at any
corner. ngspice has no periodic noise analysis and its devices are silent in
a transient, so the figure is an estimate, printed as one, built from:

1. The start point, as calibration finds it. The pre ties' levels come
   from an operating point of hipq_bias + hipq_cp + hipq_lf with en low
   and pre at 01, 11 and 10. The search (five binary steps from code 16 at
   the 01 tie) and the check (counts at the 11 and 10 ties) read the
   ring's frequency there and count it as hipq_seq does, over every window
   phase (hipq.loopgain.check_results); every code calibration can close on
   is estimated and the worst is printed. Then vctl for 800 MHz and the
   local Kvco from a secant across it. The ring is loaded as in the loop:
   hipq_qbuf, the lane loads on every phase, the divider's clock input
   (hipq_div held in reset).
2. The ring's impulse sensitivity: one transient at the lock point with 40
   charge kicks of KICK_Q, 32 on n1p at phases spread over the cycle and 8
   on n2p, and its kick-free twin, whose crossings take out the free ring's
   own slow drift (doc/failures/jitter-kick-run-drift.md). The four ring
   nodes are alike by symmetry (two identical cells, each with a
   complementary pair, loads matched on all four phases), so n1n, n2p and
   n2n take n1p's sensitivity shifted by their measured phase lag; the 8
   kicks on n2p check that shift.
3. Device noise: .noise of the ring alone at BIAS_POINTS phases of the
   transient's cycle, the four ring nodes held at their voltages by sources
   and vcp, vcn at the lock point, the noise current into each node read
   through a current-controlled source, each device's part kept apart
   (white and flicker). Then hipq_bias + hipq_cp + hipq_lf with vcp and vcn
   held at the lock point: the differential noise current they push into
   the filter, with the pump idle and with up and dn both on (the PFD's
   reset pulse, PFD_ON of each reference cycle), and the pump's measured
   current. The kit's poly resistor body is a behavioural resistor, which
   ngspice treats as noiseless, so the filter's resistor noise comes from
   Nyquist's theorem on the corner's fitted filter, 4 k T Re(Z), a side.
4. The loop: G = 2 Icp Z Kvco / (N s) with the measured Icp and local Kvco,
   N = 16, and the corner's filter, R, C1 and C2 a side fitted to hipq_lf's
   admittance as the model bench fits them (hipq.fit.measure_filter); the
   ring's noise through 1 / (1 + G), control noise through
   2 pi Kvco / s / (1 + G).
   Integrated from 10 kHz to 25 MHz. The reference is taken as ideal; the
   PFD's and the divider's own noise are not in this estimate (their budget
   is 2 ps).

Figures: rj_ps (the estimate) and ring_l1m_dbc (the free-running ring's
L(1 MHz), budget -94 dBc/Hz). Each source's share, the sensitivities and the
noise densities go to the log; phase_noise.csv in $SIGNOFF_DIR holds the
spectra for scripts/plot_pn.py.
"""
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from hipq import benchlib as bl  # noqa: E402
from hipq import fit  # noqa: E402
from hipq import jitter as jm  # noqa: E402
from hipq import loopgain as lg  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import spice  # noqa: E402

F_REF = 50e6
N = 16
F_OUT = N * F_REF
VCM_SHARE = 0.5            # the pump's CMFB holds (vcp + vcn)/2 at vdda/2
TRIM_BITS = (0, 1, 0)      # trim = 2, nominal: 28.6 uA a side at tt
PRE = {"mid": (0, 1), "lo": (1, 1), "hi": (1, 0)}   # pre[1], pre[0] of each tie
PFD_ON = 300e-12           # up and dn both on each reference cycle: the top
                           # of the PFD reset pulse's 150-300 ps budget
BAND = (10e3, 25e6)        # integration band
RING_STEP = 25e-12         # frequency runs: 50 steps a cycle
KICK_STEP = 6.25e-12       # the kick transient: 200 steps a cycle
KICK_Q = 2e-15             # charge a kick: phase steps of a few ps
KICK_RAMP, KICK_FLAT = 3e-12, 4e-12    # trapezoid: I x (flat + ramp) = q
KICKS_N1P, KICKS_N2P = 32, 8
KICK_GAP = 4               # cycles between kicks
SETTLE = 2                 # cycles after a kick before its phase is read
WARM = 24                  # cycles before the first kick
BIAS_POINTS = 32           # .noise bias points over one cycle
N2P_TOL = 0.10             # n2p's kicks against n1p's shifted ISF, share of peak
SPREAD_TOL = 0.05          # delays' spread in a segment, share of the rms step
NOISE_SWEEP = "dec 5 1e3 1e8"
HELD = bl.RING_NODES       # n1p n1n n2p n2n


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Deck pieces


def split(vdd, vctl):
    """vcp and vcn for vctl about the common mode that the CMFB holds."""
    vcm = VCM_SHARE * vdd
    return vcm + vctl / 2, vcm - vctl / 2


def control_drive(vcp, vcn):
    """vcp and vcn through 1 kOhm of kit poly onto 2 pF of kit MIM: 2 ns,
    so that the ring's kick-back from its start has died out before the
    first charge kick (10 kOhm left the period drifting for 100 ns), and
    the control stays put while the ring's own sensitivity is read; the
    control's own noise is counted apart, through Kvco."""
    out = []
    for node, v in (("vcp", vcp), ("vcn", vcn)):
        out.append(f"v{node} {node}_s 0 {v:.6f}")
        out.append(f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 "
                   "l=0.35 mult=1")
        out.append(f"xc{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 "
                   "w=31.5 l=31.5 mult=1")
    return "\n".join(out) + "\n"


def band_pins(code, vdd):
    return "".join(bl.level_pin(f"band{b}", f"band[{b}]", (code >> b) & 1, vdd)
                   for b in range(5))


BANDS = " ".join(f"band[{b}]" for b in range(4, -1, -1))
RING_LOADED = f"""\
* ring, quadrature buffers and the divider's clock input, as in the loop
xring vdd 0 vcp vcn {BANDS} ip in qp qn hipq_ring
xqbuf vdd 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf
xdiv vdd 0 cdiv vdd vdd 0 0 fb hipq_div
"""


def ring_deck(c, code, ctl, title):
    """The loaded ring at band `code` with vcp and vcn at ctl = (vcp, vcn)."""
    vdd = c["vdd"]
    d = bl.frame(c, title)
    d += f"vdd vdd 0 {vdd}\n"
    d += control_drive(*ctl)
    d += band_pins(code, vdd)
    d += RING_LOADED
    d += bl.ring_out_wires()
    d += bl.ring_wires("xring", c["netlist"])
    for ph in bl.PHASES:
        d += bl.lane_loads(ph, ph)
    d += bl.ring_kick("xring", vdd)
    return d


def pump_pins(vdd, en, pre):
    """The pump's logic pins: en, pre[1:0] = pre, trim 2, up and dn low;
    the bias enabled (ben)."""
    pins = [("ben", "ben", 1), ("en", "en", en), ("pre1", "pre[1]", pre[0]),
            ("pre0", "pre[0]", pre[1]), ("up", "up", 0), ("upb", "upb", 1),
            ("dn", "dn", 0), ("dnb", "dnb", 1)]
    pins += [(f"trim{b}", f"trim[{b}]", TRIM_BITS[2 - b]) for b in (2, 1, 0)]
    return "".join(bl.level_pin(name, node, high, vdd) for name, node, high in pins)


# hipq_bias, hipq_cp and hipq_lf joined as in hipq_analog: a change of
# their ports is made here alone
PUMP_FILTER = """\
xbias vdd 0 ben ib_cp ib_cmfb ok hipq_bias
xcp vdd 0 up upb dn dnb en pre[1] pre[0] trim[2] trim[1] trim[0] ib_cp ib_cmfb vcp vcn zp zn hipq_cp
xlf vcp vcn zp zn 0 hipq_lf
"""


def run(c, deck, tag):
    path = c["dir"] / f"{tag}.sp"
    path.write_text(deck)
    spice.run(path, c["dir"] / f"{tag}.log")


# ---------------------------------------------------------------------------
# 1. The start point


def tie_levels(c):
    """vcp and vcn (V) under each pre tie, {"mid", "lo", "hi"}: the
    operating point of bias, pump and filter with en low, as in CHECK."""
    vdd = c["vdd"]
    d = bl.frame(c, "jitter bench: the pre ties' levels")
    d += f"vdd vdd 0 {vdd}\n"
    d += pump_pins(vdd, 0, PRE["mid"])
    d += PUMP_FILTER
    d += ".control\nset num_threads=1\n"
    for tie, (p1, p0) in PRE.items():
        d += (f"alter @vpre1[dc] = {vdd * p1}\nalter @vpre0[dc] = {vdd * p0}\n"
              f"op\nprint v(vcp) v(vcn) v(ok) > {c['dir']}/tie_{tie}.txt\n"
              "destroy all\n")
    d += ".endc\n.end\n"
    run(c, d, "ties")
    ties = {}
    for tie in PRE:
        path = c["dir"] / f"tie_{tie}.txt"
        vcp, vcn, ok = (spice.measured(path, k) for k in ("v(vcp)", "v(vcn)", "v(ok)"))
        if ok < 0.5 * vdd:
            raise bl.BenchError(f"tie {tie}: the bias's ok is low")
        ties[tie] = (vcp, vcn)
    vctl = {t: p - n for t, (p, n) in ties.items()}
    log("pre ties (en low, operating point): " + ", ".join(
        f"{t} vctl {vctl[t]:+.4f} V (common mode {(p + n) / 2:.4f} V)"
        for t, (p, n) in ties.items()))
    if not vctl["lo"] < vctl["mid"] < vctl["hi"]:
        raise bl.BenchError("the ties are out of order: lo, mid, hi")
    return ties


def ring_freq(c, code, ctl, tag):
    """ck0's frequency at band `code` with vcp and vcn at ctl."""
    d = ring_deck(c, code, ctl, f"jitter bench: ring run {tag}")
    d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {RING_STEP} 50n 0 {RING_STEP}
wrdata {c['dir']}/{tag}.txt v(ck0)
.endc
.end
"""
    run(c, d, tag)
    w = ms.read_wrdata(c["dir"] / f"{tag}.txt")
    return ms.frequency(w["time"], w["v(ck0)"], c["vdd"] / 2, t_start=25e-9,
                        min_cycles=8)


def calibrate(c, ties):
    """The codes calibration can close on for 800 MHz ({code: {vctl: f}},
    the ring's frequency at the three ties), as hipq_seq counts them."""
    seen = {}

    def f_at(code, tie):
        if (code, tie) not in seen:
            seen[code, tie] = ring_freq(c, code, ties[tie], f"{tie}{code}")
            log(f"band {code} at the {tie} tie: {seen[code, tie] / 1e6:.2f} MHz")
        return seen[code, tie]

    finals, _ = lg.search_results(lambda b: f_at(b, "mid"), N, F_REF)
    log(f"search ends on band {sorted(finals)} (every window phase)")
    codes, why = set(), []
    for code in sorted(finals):
        chosen, _, _ = lg.check_results(lambda b: (f_at(b, "lo"), f_at(b, "hi")),
                                        code, N, F_REF, why)
        codes |= chosen
    for text in why:
        log(f"check: a window phase ends in CAL_FAIL ({text}); the model bench "
            "counts it under logic_failures")
    if not codes:
        raise bl.BenchError("calibration closes on no band at this corner")
    log(f"check closes on band {sorted(codes)}")
    return {code: {ties[t][0] - ties[t][1]: f_at(code, t) for t in PRE}
            for code in sorted(codes)}


def lock_point(c, code, pts):
    """vctl for 800 MHz on band `code` and the local Kvco there (Hz/V),
    from its frequencies at the ties `pts` {vctl: f} and two secants."""
    vs = np.array(sorted(pts))
    fs = np.array([pts[v] for v in vs])
    if not np.all(np.diff(fs) > 0):
        raise bl.BenchError(f"band {code}: frequency does not rise with vctl")
    if not fs[0] < F_OUT < fs[-1]:
        raise bl.BenchError(f"band {code} does not reach 800 MHz between the ties")
    vctl = float(np.interp(F_OUT, fs, vs))
    dv = 0.05
    for it in range(2):
        f_lo = ring_freq(c, code, split(c["vdd"], vctl - dv), f"b{code}_lock{it}_lo")
        f_hi = ring_freq(c, code, split(c["vdd"], vctl + dv), f"b{code}_lock{it}_hi")
        kvco = (f_hi - f_lo) / (2 * dv)
        f_mid = (f_lo + f_hi) / 2
        log(f"band {code} at vctl {vctl:+.4f} +- {dv} V: {f_lo / 1e6:.2f} .. "
            f"{f_hi / 1e6:.2f} MHz, Kvco {kvco / 1e6:.1f} MHz/V")
        if kvco <= 0:
            raise bl.BenchError("Kvco is not positive at the lock point")
        step = (F_OUT - f_mid) / kvco
        vctl += step
        if abs(step) < 0.01:
            break
    if abs(vctl) > 0.8:
        raise bl.BenchError(f"800 MHz needs vctl {vctl:+.3f} V, outside the window")
    return vctl, kvco


# ---------------------------------------------------------------------------
# 2. Impulse sensitivity


def kick_plan(t_warm, period):
    """(node, centre time) of each kick: every KICK_GAP cycles, sliding by
    1/32 of a cycle (n1p) and 1/8 (n2p) so that the phases cover the cycle."""
    plan = []
    for k in range(KICKS_N1P):
        plan.append(("n1p", t_warm + (k * KICK_GAP + k / KICKS_N1P) * period))
    t0 = t_warm + KICKS_N1P * KICK_GAP * period
    for k in range(KICKS_N2P):
        plan.append(("n2p", t0 + (k * KICK_GAP + (k + 0.5) / KICKS_N2P) * period))
    return plan


def kick_sources(plan):
    """One kit-free test current source a kicked node: a trapezoid of
    KICK_Q each; they stand for the noise being modelled, not for IP."""
    amp = KICK_Q / (KICK_FLAT + KICK_RAMP)
    out = []
    for node in sorted({n for n, _ in plan}):
        pts = ["0 0"]
        for n, tc in plan:
            if n != node:
                continue
            t0 = tc - KICK_FLAT / 2 - KICK_RAMP
            for t, i in ((t0, 0), (t0 + KICK_RAMP, amp),
                         (t0 + KICK_RAMP + KICK_FLAT, amp),
                         (t0 + 2 * KICK_RAMP + KICK_FLAT, 0)):
                pts.append(f"{t:.6e} {i:.6e}")
        out.append(f"ikick_{node} 0 xring.{node} pwl({' '.join(pts)})")
    return "\n".join(out) + "\n"


def isf_run(c, code, vctl, period):
    """The kick transient and its kick-free twin: the ISF samples, each
    node's phase lag behind n1p and the twin's node voltages at the bias
    points (one cycle just before the first kick)."""
    t_warm = WARM * period
    plan = kick_plan(t_warm, period)
    t_stop = plan[-1][1] + KICK_GAP * period
    vecs = " ".join(f"v(xring.{n})" for n in HELD)
    edges, waves = {}, {}
    for tag in ("twin", "kicks"):
        d = ring_deck(c, code, split(c["vdd"], vctl),
                      f"jitter bench: ring, {tag} run")
        if tag == "kicks":
            d += kick_sources(plan)
        d += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vecs}
tran {KICK_STEP} {t_stop:.6e} 0 {KICK_STEP}
wrdata {c['dir']}/{tag}.txt {vecs}
.endc
.end
"""
        run(c, d, tag)
        w = ms.read_wrdata(c["dir"] / f"{tag}.txt")
        waves[tag] = w
        edges[tag] = {}
        for n in HELD:
            for e in ("rise", "fall"):
                tc = ms.crossings(w["time"], w[f"v(xring.{n})"], c["vdd"] / 2, e)
                edges[tag][f"{n}_{e}"] = tc[tc > 0.5 * t_warm]
    times = np.array([tc for _, tc in plan])
    x, dphi, spread = jm.kick_response(edges["twin"], edges["kicks"], times,
                                       period, SETTLE)
    step = float(np.sqrt(np.mean(dphi ** 2))) / (2 * np.pi) * period
    if spread > SPREAD_TOL * step:
        raise bl.BenchError(f"delays spread {spread * 1e15:.0f} fs about their "
                            f"segments, against steps of {step * 1e15:.0f} fs rms: "
                            "the ring had not settled between kicks")
    rise = edges["twin"]["n1p_rise"]
    T = float(np.mean(np.diff(rise[rise < times[0]])))
    log(f"kick runs: period {T * 1e12:.3f} ps ({1e-6 / T:.2f} MHz) before the "
        f"kicks; {len(plan)} kicks of {KICK_Q * 1e15:.1f} fC; delays spread "
        f"{spread * 1e15:.1f} fs rms about their segments' means")
    lag = {n: jm.phase_lag(edges["twin"], "n1p_rise", f"{n}_rise", T)
           for n in HELD}
    # the twin's last full cycle before the first kick: the bias points
    i = int(np.searchsorted(rise, times[0])) - 2
    if i < 0:
        raise bl.BenchError("the ring has no settled cycle before the kicks")
    xb = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    tb = rise[i] + xb / (2 * np.pi) * (rise[i + 1] - rise[i])
    w = waves["twin"]
    volts = {n: np.interp(tb, w["time"], w[f"v(xring.{n})"]) for n in HELD}
    nodes = [n for n, _ in plan]
    return x, dphi, nodes, T, lag, xb, volts


def fit_isf(x, dphi, nodes, lag):
    """n1p's sensitivity (rad/C) as a Fourier series, every node's as a
    shifted copy, and the n2p check."""
    nodes = np.array(nodes)
    h = dphi / KICK_Q
    m = nodes == "n1p"
    nh = min(8, (int(m.sum()) - 2) // 2)
    coef = jm.fourier_fit(x[m], h[m], nh)
    fit_res = h[m] - jm.fourier_eval(coef, x[m])
    isf = {n: (lambda xx, s=lag[n]: jm.fourier_eval(coef, np.asarray(xx) - s))
           for n in HELD}
    m2 = nodes == "n2p"
    pred = isf["n2p"](x[m2])
    span = np.max(abs(h[m]))
    err = float(np.sqrt(np.mean((h[m2] - pred) ** 2)) / span) if m2.any() else 0.0
    dc, rms = jm.isf_dc_rms(coef)
    log(f"ISF n1p: {nh} harmonics, mean {dc * 1e-15:+.5f} rad/fC, rms "
        f"{rms * 1e-15:.5f} rad/fC, peak {span * 1e-15:.5f} rad/fC, fit "
        f"residual {np.sqrt(np.mean(fit_res ** 2)) / span * 100:.1f} % of peak")
    log("phase lag behind n1p: " + ", ".join(
        f"{n} {np.degrees(lag[n]):.1f} deg" for n in HELD))
    log(f"ISF n2p kicks against n1p's shifted by {np.degrees(lag['n2p']):.1f} "
        f"deg: rms difference {err * 100:.1f} % of peak")
    for xi, hi, ni in sorted(zip(x, h, nodes)):
        log(f"  kick {ni} at {np.degrees(xi):6.1f} deg: {hi * 1e-15:+.5f} rad/fC")
    return isf, coef, err


# ---------------------------------------------------------------------------
# 3. Device noise


def subckt_fets(netlist, name):
    """{instance: (drain, source)} of the FETs in subcircuit `name`."""
    text = Path(netlist).read_text().replace("\n+", " ")
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends", text,
                  re.M | re.S | re.I)
    if not m:
        raise bl.BenchError(f"{name} not in {netlist}")
    fets = {}
    for line in m.group(0).splitlines():
        f = line.split()
        if f and f[0][0] in "xX" and len(f) > 5 and "fet" in f[5].lower():
            fets[f[0].lower()] = (f[1].lower(), f[3].lower())
    if not fets:
        raise bl.BenchError(f"no FETs found in {name}")
    return fets


def refuse_hv_switches(netlist, cells):
    """The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise: a
    .noise deck with one would read low, so the bench stops instead."""
    text = Path(netlist).read_text()
    for cell in cells:
        m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
        if m and "g5v0d10v5" in m.group(0).lower():
            raise bl.BenchError(f"{cell} holds an nfet_g5v0d10v5: its .noise "
                                "would read low")


def ring_noise(c, code, vctl, xb, volts):
    """Each ring device's (white, flicker) noise into each held node at each
    bias point: {device: {node: (white[j, f], flicker[j, f])}}, and f."""
    vdd = c["vdd"]
    vcm = VCM_SHARE * vdd
    d = bl.frame(c, "jitter bench: ring device noise at the cycle's bias points")
    d += f"vdd vdd 0 {vdd}\n"
    d += f"vvcp vcp 0 dc {vcm + vctl / 2:.6f} ac 1\n"
    d += f"vvcn vcn 0 dc {vcm - vctl / 2:.6f}\n"
    for b in range(5):
        d += f"vband{b} band[{b}] 0 {vdd if (code >> b) & 1 else 0}\n"
    d += f"xring vdd 0 vcp vcn {BANDS} ip in qp qn hipq_ring\n"
    d += bl.ring_out_wires()
    d += bl.ring_wires("xring", c["netlist"])
    for n in HELD:
        d += f"vh_{n} xring.{n} 0 dc {volts[n][0]:.6f}\n"
        d += f"h_{n} o_{n} 0 vh_{n} 1\n"
    d += ".control\nset num_threads=1\nset filetype=ascii\n"
    for j in range(len(xb)):
        for n in HELD:
            d += f"alter @vh_{n}[dc] = {volts[n][j]:.6f}\n"
        for n in HELD:
            d += (f"noise v(o_{n}) vvcp {NOISE_SWEEP} 1\nsetplot noise1\n"
                  f"write {c['dir']}/rn_{j}_{n}.raw\ndestroy all\n")
    d += ".endc\n.end\n"
    run(c, d, "ring_noise")
    contrib, f = {}, None
    for j in range(len(xb)):
        for n in HELD:
            raw = jm.read_raw(c["dir"] / f"rn_{j}_{n}.raw")
            f = raw["frequency"] if f is None else f
            for dev, (wh, fl) in jm.noise_contributions(raw).items():
                per = contrib.setdefault(dev, {}).setdefault(
                    n, (np.zeros((len(xb), len(f))), np.zeros((len(xb), len(f)))))
                per[0][j], per[1][j] = wh, fl
    return contrib, f


def pump_noise(c, vctl):
    """The pump's and bias's differential noise current into the filter,
    pump idle and both on ({device: (white, flicker)} each, A^2/Hz), the
    pump's current a side (A) and f."""
    vdd = c["vdd"]
    vcp, vcn = split(vdd, vctl)
    d = bl.frame(c, "jitter bench: pump, filter and bias noise at the lock point")
    d += f"vdd vdd 0 {vdd}\n"
    d += pump_pins(vdd, 1, (0, 0))
    d += PUMP_FILTER
    d += (f"vhp vcp 0 dc {vcp:.6f} ac 1\n"
          f"vhn vcn 0 dc {vcn:.6f}\n"
          "* the differential current into the filter: i(vhp) - i(vhn)\n"
          "hp o om vhp 1\nhn om 0 vhn -1\n")
    states = {"idle": (0, 0), "up": (1, 0), "dn": (0, 1), "both": (1, 1)}
    d += ".control\nset num_threads=1\nset filetype=ascii\n"
    for st, (up, dn) in states.items():
        d += (f"alter @vup[dc] = {vdd * up}\nalter @vupb[dc] = {vdd * (1 - up)}\n"
              f"alter @vdn[dc] = {vdd * dn}\nalter @vdnb[dc] = {vdd * (1 - dn)}\n"
              f"op\nprint i(vhp) i(vhn) v(ok) > {c['dir']}/cp_op_{st}.txt\n"
              "destroy all\n")
        if st in ("idle", "both"):
            d += (f"noise v(o) vhp {NOISE_SWEEP} 1\nsetplot noise1\n"
                  f"write {c['dir']}/cp_{st}.raw\ndestroy all\n")
    d += ".endc\n.end\n"
    run(c, d, "pump_noise")
    cur = {}
    for st in states:
        path = c["dir"] / f"cp_op_{st}.txt"
        cur[st] = tuple(spice.measured(path, k) for k in ("i(vhp)", "i(vhn)", "v(ok)"))
    if cur["idle"][2] < 0.5 * vdd:
        raise bl.BenchError("the bias's ok is low at the lock point: no bias")
    steps = [cur["up"][0] - cur["idle"][0], -(cur["up"][1] - cur["idle"][1]),
             -(cur["dn"][0] - cur["idle"][0]), cur["dn"][1] - cur["idle"][1]]
    log("pump current steps (A): up into vcp {:.3e}, up out of vcn {:.3e}, "
        "dn out of vcp {:.3e}, dn into vcn {:.3e}".format(*steps))
    if min(steps) <= 0:
        raise bl.BenchError("a pump current step has the wrong sign")
    icp = float(np.mean(steps))
    both = jm.noise_contributions(jm.read_raw(c["dir"] / "cp_both.raw"))
    idle = jm.noise_contributions(jm.read_raw(c["dir"] / "cp_idle.raw"))
    f = jm.read_raw(c["dir"] / "cp_both.raw")["frequency"]
    return both, idle, icp, f


# ---------------------------------------------------------------------------
# 4. The sum


def loglog(f_new, f, y):
    y = np.asarray(y, float)
    if np.any(y <= 0):
        raise bl.BenchError("a density to interpolate is not positive")
    return np.exp(np.interp(np.log(f_new), np.log(f), np.log(y)))


def estimate(c, code, pts, lf):
    """The estimate at band `code` ({vctl: f} at its ties) with the
    corner's filter lf = (R, C1, C2) a side: {"rj", "l1m", "csv"}."""
    r_f, c1_f, c2_f = lf
    vctl, kvco = lock_point(c, code, pts)
    f_lock = ring_freq(c, code, split(c["vdd"], vctl), f"b{code}_lock")
    log(f"lock point: band {code}, vctl {vctl:+.4f} V, {f_lock / 1e6:.2f} MHz, "
        f"local Kvco {kvco / 1e6:.2f} MHz/V ({kvco / F_OUT:.3f} per V)")

    x, dphi, nodes, T, lag, xb, volts = isf_run(c, code, vctl, 1.0 / f_lock)
    isf, coef, n2p_err = fit_isf(x, dphi, nodes, lag)
    if n2p_err > N2P_TOL:
        raise bl.BenchError(f"n2p's kicks differ from n1p's shifted sensitivity by "
                            f"{n2p_err * 100:.0f} % of the peak: the nodes are not "
                            "alike, so one node's sensitivity cannot stand for all")
    f0 = 1.0 / T

    fets = subckt_fets(c["netlist"], "hipq_ring")
    contrib, fn = ring_noise(c, code, vctl, xb, volts)
    signs, ring_c = {}, {}
    for dev, per in contrib.items():
        inst = jm.instance_under(dev, "xring")
        if inst not in fets:
            continue        # not a FET channel (none in the ring today)
        drain, source = fets[inst]
        signs[dev] = jm.channel_signs(drain, source, HELD)
        ring_c[dev] = per
    skipped = set(contrib) - set(ring_c)
    if skipped:
        log(f"ring noise generators left out (not FET channels): {sorted(skipped)}")

    f = np.geomspace(1e3, 1e8, 201)
    parts = jm.ring_phase_psd(fn, xb, isf, ring_c, signs)
    s_ring_n = sum(w + fl for w, fl in parts.values())
    s_ring = loglog(f, fn, s_ring_n)
    i1m = int(np.argmin(abs(np.log(fn / 1e6))))
    if abs(fn[i1m] / 1e6 - 1) > 1e-6:
        raise bl.BenchError("the noise sweep has no point at 1 MHz")
    l1m = float(jm.ssb_dbc(s_ring_n[i1m]))
    white1m = sum(w[i1m] for w, _ in parts.values())
    flick1m = sum(fl[i1m] for _, fl in parts.values())
    log(f"ring alone: L(1 MHz) = {l1m:.1f} dBc/Hz (budget -94); at 1 MHz "
        f"{white1m / (white1m + flick1m) * 100:.0f} % white, "
        f"{flick1m / (white1m + flick1m) * 100:.0f} % flicker")
    leaders = sorted(parts, key=lambda k: -(parts[k][0][i1m] + parts[k][1][i1m]))
    for dev in leaders[:8]:
        w, fl = parts[dev][0][i1m], parts[dev][1][i1m]
        log(f"  {jm.instance_under(dev, 'xring'):10s} {(w + fl) / s_ring_n[i1m] * 100:5.1f} % "
            f"of the ring at 1 MHz (white {w / (w + fl) * 100:.0f} %)")
    node_sum = np.zeros_like(fn)
    for n in HELD:
        wh = sum(per[n][0] for per in ring_c.values() if n in per)
        fl = sum(per[n][1] for per in ring_c.values() if n in per)
        sn = jm.node_phase_psd(fn, xb, isf[n], wh, fl)
        node_sum += sn
        j1 = np.sqrt(np.mean(wh[:, i1m] + fl[:, i1m]))
        log(f"  node {n}: noise current {j1 * 1e12:.2f} pA/rtHz rms over the "
            f"cycle at 1 MHz; alone, L(1 MHz) {jm.ssb_dbc(sn[i1m]):.1f} dBc/Hz")
    log(f"  the four nodes as independent (Hajimiri's per-node form): L(1 MHz) "
        f"{jm.ssb_dbc(node_sum[i1m]):.1f} dBc/Hz, against {l1m:.1f} from the "
        "devices' coherent form, which is the one used")

    both, idle, icp, fz = pump_noise(c, vctl)
    if not np.allclose(fz, fn):
        raise bl.BenchError("the ring's and the pump's noise sweeps differ")
    duty = PFD_ON * F_REF

    def top(dev):
        parts = dev.lower().split(".")
        return parts[1] if len(parts) > 1 else parts[0]

    def group_sum(contrib, inst):
        return sum((w + fl for dev, (w, fl) in contrib.items() if top(dev) == inst),
                   np.zeros_like(fn))

    s_i = {"pump": jm.pump_average(group_sum(both, "xcp"), group_sum(idle, "xcp"), duty),
           "bias": jm.pump_average(group_sum(both, "xbias"), group_sum(idle, "xbias"), duty)}
    for st, cb in (("idle", idle), ("both on", both)):
        log(f"pump's differential noise current into the filter, {st}: "
            f"{math.sqrt(group_sum(cb, 'xcp')[i1m]) * 1e12:.2f} pA/rtHz at 1 MHz")
    lf_dev = [d for d in both if top(d) == "xlf"]
    # the rest is the bench's own: the logic pins' poly
    rest = sum((w + fl for d, (w, fl) in both.items()
                if top(d) not in ("xcp", "xbias", "xlf")), np.zeros_like(fn))
    if np.any(rest > 0.01 * (s_i["pump"] + s_i["bias"])):
        raise bl.BenchError("the bench's own parts add over 1 % to the pump's noise")
    # the filter's resistors: Nyquist on the corner's filter, two sides
    zn = jm.filter_z(fn, r_f, c1_f, c2_f)
    s_v_r = 2 * jm.nyquist_vnoise(zn, c["temp"])
    log(f"pump current {icp * 1e6:.2f} uA a side; on {PFD_ON * 1e12:.0f} ps of each "
        f"reference cycle (duty {duty * 100:.2f} %); the filter's |Z| at 1 MHz "
        f"{abs(zn[i1m]) / 1e3:.2f} kOhm; its resistors' own noise in the pump "
        f"deck ({len(lf_dev)} generators, the heads) replaced by Nyquist")

    zf = jm.filter_z(f, r_f, c1_f, c2_f)
    g = jm.open_loop(f, icp, kvco, N, zf)
    to_phase = abs(2 * np.pi * kvco / (2j * np.pi * f)) ** 2
    src_open = {
        "ring": s_ring,
        "pump": loglog(f, fn, abs(zn) ** 2 * s_i["pump"]) * to_phase,
        "filter R": loglog(f, fn, s_v_r) * to_phase,
        "bias": loglog(f, fn, abs(zn) ** 2 * s_i["bias"]) * to_phase,
    }
    h_vco = jm.vco_transfer(g)
    src_closed = {k: v * h_vco for k, v in src_open.items()}
    total = sum(src_closed.values())
    rj = jm.rms_jitter(f, total, f0, *BAND)
    shares = {k: jm.rms_jitter(f, v, f0, *BAND) for k, v in src_closed.items()}
    fc = float(np.exp(np.interp(0.0, -np.log(abs(g)), np.log(f))))
    log(f"loop: unity gain at {fc / 1e6:.2f} MHz; rj {rj * 1e12:.2f} ps rms, "
        "10 kHz to 25 MHz; alone: " + ", ".join(
            f"{k} {v * 1e12:.2f} ps" for k, v in shares.items()))
    var = sum(v ** 2 for v in shares.values())
    log("shares of rj^2: " + ", ".join(f"{k} {v ** 2 / var * 100:.1f} %"
                                        for k, v in shares.items()))

    cols = ["f_hz"] + [f"{k.replace(' ', '_')}_{w}" for k in src_open
                       for w in ("open", "closed")] + ["total_closed"]
    rows = [f]
    for k in src_open:
        rows += [jm.ssb_dbc(src_open[k]), jm.ssb_dbc(src_closed[k])]
    rows.append(jm.ssb_dbc(total))
    text = (f"# HIPQ jitter bench, corner {c['name']}, {f0 / 1e6:.2f} MHz, "
            f"band {code}, vctl {vctl:+.4f} V, Kvco {kvco / 1e6:.2f} MHz/V, "
            f"Icp {icp * 1e6:.2f} uA, R {r_f / 1e3:.2f} kOhm, C1 {c1_f * 1e12:.2f} pF, "
            f"C2 {c2_f * 1e12:.3f} pF, rj {rj * 1e12:.3f} ps (estimate)\n"
            "# L(f) in dBc/Hz; open: the free-running ring, or the ring "
            "modulated by that control noise with no loop\n")
    text += ",".join(cols) + "\n"
    for row in np.array(rows).T:
        text += ",".join(f"{v:.6g}" for v in row) + "\n"
    return {"rj": rj, "l1m": l1m, "csv": text}


def main():
    c = bl.corner()
    log(f"jitter bench at {c['name']}: {c['vdd']} V, {c['temp']} C; an estimate: "
        "ISF from charge kicks, device noise from .noise, the loop's transfer; "
        "reference ideal, PFD and divider noise not included")
    refuse_hv_switches(c["netlist"], ("hipq_ring", "hipq_cp", "hipq_bias", "hipq_lf"))
    lf = fit.measure_filter(c)
    log("filter at this corner, fitted to hipq_lf's admittance: R {:.2f} kOhm, "
        "C1 {:.2f} pF, C2 {:.3f} pF a side".format(lf[0] / 1e3, lf[1] * 1e12,
                                                   lf[2] * 1e12))
    ties = tie_levels(c)
    bands = calibrate(c, ties)

    results = {}
    for code, pts in bands.items():
        # each band's runs in a folder of its own: no file of another band is read
        cb = dict(c, dir=c["dir"] / f"band{code}")
        cb["dir"].mkdir(exist_ok=True)
        results[code] = estimate(cb, code, pts, lf)
    (rj, rj_code), (l1m, l_code) = jm.worst_estimate(
        {k: (v["rj"], v["l1m"]) for k, v in results.items()})
    if len(results) > 1:
        log("bands calibration can close on: " + ", ".join(
            f"{k}: rj {v['rj'] * 1e12:.2f} ps, L(1 MHz) {v['l1m']:.1f} dBc/Hz"
            for k, v in results.items()) + f"; the worst printed (rj band "
            f"{rj_code}, L band {l_code})")
    out = c["dir"] / "phase_noise.csv"
    out.write_text(results[rj_code]["csv"])
    log(f"spectra of band {rj_code} written to {out}")
    print(f"rj_ps = {rj * 1e12:.3f}")
    print(f"ring_l1m_dbc = {l1m:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError, jm.JitterError,
            fit.FitError, lg.LoopError, OSError) as exc:
        log(f"jitter bench failed: {exc}")
        sys.exit(1)
