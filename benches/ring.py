#!/usr/bin/env python3
"""Ring bench: hipq_ring's 32 bands over the control window and out to both
rails, and its start-up, with hipq_qbuf and the lane loads on every phase.

A signoff command bench; it runs four ngspice processes a corner, one
after the other, the same cells in each:

  op           operating points at the window's ends (vctl = -0.8 and +0.8
               V) at bands 0 and 31, for the overdrive of the control and
               strength devices (every transistor of hipq_ring gated by vcp,
               vcn or the legs' bias vbp)

  calibration  bands 0 and 31 at vctl = 0, on a wide schedule that holds
               at any process corner; their frequencies are the bands'
               centre points and set the schedule of the sweep.
  sweep        every band in one transient each, started from a
               differential state (cell 1 high on one side) at vctl = 0,
               then the control stepped through -0.4, -0.8, +0.4, +0.8 and
               out to the rails, +1.8 and then -1.8 V (the rails last, so
               that a band that stops there loses no window point). Each
               point is held for a settling time and then measured. The
               band's first point waits DRIFT_SWEEP, for the V-to-I stage
               and the band capacitors' plates to settle from the start;
               after a control step inside the window a point waits the
               longer of a cycle and T_CTL (the ring's cycle and the
               V-to-I's bias line settle at once), and after a step to a
               rail a cycle and T_RAIL (the V-to-I's slow tail there).
  starts       cm: every band at vctl = 0, started from the common-mode
               state that a two-stage ring can hold (cell 1's outputs both
               high, cell 2's both low; 1 mV apart, as noise would leave
               them), then released; ramp: bands 0, 8, 15, 16, 24 and 31 at
               vctl = 0, the supplies, the band pins and the control rising
               together from 0 over RAMP. Each is scheduled from its band's
               swept frequency at vctl = 0.
vcp and vcn come from sources through 0.14 kOhm of kit poly onto 2 pF of kit
MIM each (the pump and filter's capacitance; the low resistance settles a
control step within 1 ns, where the 2.7 kOhm of the previous drive (a 5.4 ns
time constant) would take tens of ns a point), the band bits through 1 kOhm
of kit poly. The window points sit on the supply's midpoint (the pump's CMFB
holds vdda/2): vcp = vdd/2 + vctl/2, vcn = vdd/2 - vctl/2; the rail points
put vcp and vcn at 0 and the supply. A control step is a ramp of RAMP_PER_V
a volt.

The frequency is measured at ck0 over at least MIN_CYCLES cycles, with at
most 1/50 of a cycle a step (trap). Each point's length and the run's
longest step come from a schedule: an estimate of the point's frequency,
widened by SAFE_UP up and SAFE_DN down. The calibration's estimate is the
bank's nominal shape at tt, widened by CAL_UP and CAL_DN (0.55 to 1.8 x tt
covers every process corner of the kit); the sweep's is the geometric line
between the two calibrated bands, bowed as the bank is, times the
control's nominal gain. A swept point faster than its schedule allows for
50 steps a cycle, or too slow for MIN_CYCLES cycles in its window, has its
band's whole transient run once more, in a fourth ngspice process (only
then) on the calibration's wide margins, whose readings replace the first;
a point still outside them stops the bench (exit 1), and so does a band
with no oscillation at vctl = 0 or anywhere inside the window, where no
span can be formed. A window in which ck0 does not cross vdd/2 reads as no
oscillation. A start check whose window does not hold MIN_CYCLES cycles
reads as no start.

Figures (hipq.ringmath does the arithmetic):
  fmin_mhz      band 0's lowest frequency in the window
  fmax_mhz      band 31's highest frequency in the window
  overlap_pct   least overlap of adjacent codes, in percent
  rail_stalls   bands that stall or fold back anywhere out to the rails
  start_fails   bands that do not oscillate after the common-mode start or
                the supply ramp (within 5 % of their swept frequency at
                vctl = 0, measured within START_ALLOW of the release)
  kvco_min, kvco_max  least and greatest Kvco/f per volt at vctl = 0
                (from the -0.4 and +0.4 V points: (f(+0.4) - f(-0.4)) /
                0.8 V / f(0))
  kvco_slope_min, kvco_slope_max  least and greatest LOCAL Kvco/f per volt
                over the whole window, every band: on each segment between
                adjacent window points (-0.8, -0.4, 0, +0.4, +0.8 V),
                (f2 - f1) / (v2 - v1) divided by the segment's mean
                frequency (f1 + f2) / 2
  devices       hipq_ring's devices as an extraction counts them, from the
                netlist that is simulated ($SIGNOFF_NETLIST): every kit device
                instance, m x nf for transistors, MIMs and resistors too
  ctl_vov_min_v the least gate overdrive, |Vgs| - |Vth| from the operating
                point, of the control and strength devices at the window's
                ends (bands 0 and 31)
It writes ring_table.csv (band, vctl, MHz) and a summary to stderr.
"""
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
# the order in which one band's transient visits its points: the window
# first, the rails last
ORDER = (0.0, -0.4, -0.8, 0.4, 0.8, 1.8, -1.8)
STEPS = 50                            # steps a cycle, at the fastest the schedule allows
SAFE_UP = 1.1                         # main run: holds up to SAFE_UP x its estimate
SAFE_DN = 1.1                         # and down to 1/SAFE_DN of it
CAL_UP = 1.8                          # calibration and bank: 0.55 to 1.8 x tt
CAL_DN = 1.8
CYCLES = 4                            # a window's length, in cycles at the slowest allowed
MIN_CYCLES = 3                        # cycles measured at least
SETTLE = 1.0                          # cycles after a control step, at the slowest allowed
# After a step inside the window the ring's cycle and the V-to-I's bias line
# settle at once: a point is held for the longer of SETTLE cycles and T_CTL.
# The slowest is the step to +0.8 V in the top band at ss_hot: 8 ns after
# its ramp it reads 0.028 % below its value 52 to 60 ns on ("hipq_ring:
# the two-stage latched ring", Benches: The ring bench's schedule).
T_CTL = 8.0e-9
# A rail point keeps SETTLE cycles and T_RAIL after the ramp: out there the
# V-to-I comes out of saturation with a tail of tens of ns (0.05 to 0.1 %
# still at 8 ns), so the hold sets what a rail point reads.
T_RAIL = 8.0e-9
RAMP_PER_V = 0.5e-9                   # a control step's ramp, a volt of vctl
DRIFT = 14e-9                         # calibration (and bank bench): before its one point
DRIFT_SWEEP = 8e-9                    # sweep: before the first point (band 31 reads within 0.005 % from 5 ns)
START_ALLOW = 2.5                     # a start within 2.5 cycles of band 0 (8 ns at tt; it takes 5)
START_TOL = 0.05                      # a started ring within 5 % of its swept frequency
RAMP = 250e-9                         # supply ramp (see doc/ring.md: a start, not a slew)
RAMP_DELAY = 5e-9
# The ramp runs at the bands where the inverters are weakest and strongest
# against the latch (0, 31), at the carry (15, 16) and between them. The
# common-mode start, the state a ramp could leave behind, runs at every band.
RAMP_BANDS = (0, 8, 15, 16, 24, 31)
RAMP_STEP = RAMP / 2000               # the ramp's longest step: the steps follow the edges

# Nominal shape at tt (the ring's schematic with its wire estimates, vctl =
# 0): band 0 near 257 MHz, band 31 near 1267 MHz; between them the bank bows
# below the geometric line, by about 8 % at its middle (the capacitive half
# expands the top steps); the control's gain, f(vctl)/f(0), at each point
# (at the rails the V-to-I's limits). Only the schedule uses them, with its
# margins.
F_NOM = {0: 257e6, 31: 1267e6}
BOW = 0.08
GAIN = {-1.8: 0.85, -0.8: 0.91, -0.4: 0.953, 0.0: 1.0, 0.4: 1.049, 0.8: 1.095, 1.8: 1.175}
CAL_BANDS = (0, 31)


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def geometric(band, f0, f31):
    """The schedule's estimate at vctl = 0: the geometric line through band
    0 and band 31, bowed down by BOW at its middle."""
    x = band / 31
    return f0 * (f31 / f0) ** x * (1 - BOW * 4 * x * (1 - x))


def vc_pair(vctl, vdd):
    """(vcp, vcn) for a window point, or the rails for +-1.8 V."""
    if vctl <= VCTL[0]:
        return 0.0, vdd
    if vctl >= VCTL[-1]:
        return vdd, 0.0
    return vdd / 2 + vctl / 2, vdd / 2 - vctl / 2


def hold(v, f_lo):
    """How long point v (vctl) is held after its control step's ramp, for a
    point whose slowest allowed frequency is f_lo: inside the window the
    longer of SETTLE cycles and T_CTL, at a rail SETTLE cycles and T_RAIL."""
    if v not in GAIN:
        raise bl.BenchError(f"no schedule for vctl = {v}")
    if not f_lo > 0:
        raise bl.BenchError(f"a point's frequency must be positive, not {f_lo}")
    if v in (VCTL[0], VCTL[-1]):
        return SETTLE / f_lo + T_RAIL
    return max(SETTLE / f_lo, T_CTL)


def ramp(v_from, v_to, vdd, t, pwl_p, pwl_n):
    """A control step from v_from to v_to (vctl) starting at t, at
    RAMP_PER_V a volt: appends its corners to vcp's and vcn's PWL lists and
    returns the time the ramp ends."""
    a, b = vc_pair(v_from, vdd), vc_pair(v_to, vdd)
    t_end = t + RAMP_PER_V * abs((a[0] - a[1]) - (b[0] - b[1]))
    pwl_p += [(t, a[0]), (t_end, b[0])]
    pwl_n += [(t, a[1]), (t_end, b[1])]
    return t_end


def timeline(f0, vdd, points, up, dn, skip_first=False, drift=DRIFT):
    """One band's transient, its control stepped through `points` (vctl),
    for a band whose estimated frequency at vctl = 0 is f0.

    Returns (tmax, tstop, windows, pwl_p, pwl_n): the longest step (50 a
    cycle at up x the fastest point's estimate), the run's length, one
    (vctl, t_from, t_to) a point, and the (time, volts) corners of vcp and
    vcn. The first point waits `drift` from the start; each later one is
    held after its step as hold() gives; each is then measured over CYCLES
    cycles; holds and windows at 1/dn of the point's estimate."""
    if not (f0 > 0 and drift >= 0):
        raise bl.BenchError(f"timeline: f0 {f0} Hz and drift {drift} s")
    if not points or any(v not in GAIN for v in points):
        raise bl.BenchError(f"timeline: no schedule for the points {points}")
    tmax = 1.0 / (STEPS * up * f0 * max(GAIN[v] for v in points))
    t = 0.0
    p0, n0 = vc_pair(points[0], vdd)
    pwl_p, pwl_n = [(0.0, p0)], [(0.0, n0)]
    windows = []
    prev = points[0]
    for i, v in enumerate(points):
        f_lo = f0 * GAIN[v] / dn
        if i == 0:
            t += drift
            if skip_first:
                continue
        else:
            t = ramp(prev, v, vdd, t, pwl_p, pwl_n) + hold(v, f_lo)
        windows.append((v, t, t + CYCLES / f_lo))
        t += CYCLES / f_lo
        prev = v
    return tmax, t, windows, pwl_p, pwl_n


def pwl_text(pts):
    return " ".join(f"{t:.5g} {v:.4f}" for t, v in pts)


def control_pins(vdd, kind, pwl=None):
    """vcp, vcn: a source through 0.14 kOhm of kit poly (res_high_po
    5.73 um wide, 0.2 squares) onto 2 pF of kit MIM. sweep: PWL sources
    (altered a band at a time; pwl gives their first shape, which fixes the
    number of corners); cm: dc at the midpoint; ramp: rising with the
    supply."""
    out = []
    for k, node in enumerate(("vcp", "vcn")):
        v = vdd / 2
        if kind == "ramp":
            src = f"pwl(0 0 {RAMP_DELAY:.4g} 0 {RAMP_DELAY + RAMP:.4g} {v:.4f})"
        elif kind == "sweep":
            src = f"pwl({pwl_text(pwl[k])})"
        else:                         # cm and op: dc, altered by op
            src = f"dc {v:.4f}"
        out.append(f"v{node} {node}_s 0 {src}")
        out.append(f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_5p73 l=1.15 mult=1")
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


def circuit(c, kind, pwl=None):
    """The ring, hipq_qbuf, the divider's clock input and the lane loads,
    with its control and band pins; kind is sweep, cm, ramp or op."""
    vdd = c["vdd"]
    d = bl.frame(c, f"ring bench ({kind}) at {c['name']}")
    if kind == "ramp":
        d += (f"vdd vdda 0 pwl(0 0 {RAMP_DELAY:.4g} 0 {RAMP_DELAY + RAMP:.4g} {vdd:.4f})\n")
    else:
        d += f"vdd vdda 0 {vdd:.4f}\n"
    d += control_pins(vdd, kind, pwl)
    d += band_pins(vdd, kind == "ramp")
    d += bl.ring_loaded(c["netlist"])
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


def run_lines(tag, tmax, tstop, outdir):
    return [f"tran {tmax:.4g} {tstop * 1.001:.6g} 0 {tmax:.4g}",
            f"wrdata {outdir}/{tag}.txt v(ck0)",
            "destroy all"]


def header():
    return ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]


def sweep_runs(c, bands, estimate, points, up, dn, plan, measured=(), prefix="", drift=DRIFT):
    """Control lines for one transient a band; fills plan with
    {("sweep", band, vctl): (tag, tmax, t_from, t_to)} for every point.
    A band whose first point is in `measured` only settles there."""
    vdd, out = c["vdd"], c["dir"]
    ctl, first = [], None
    for band in bands:
        skip = (band, points[0]) in measured
        tmax, tstop, windows, pp, pn = timeline(estimate(band), vdd, points, up, dn, skip, drift)
        first = first or (pp, pn)
        tag = f"{prefix}sw_{band}"
        for v, t1, t2 in windows:
            plan[("sweep", band, v)] = (tag, tmax, t1, t2)
        ctl += band_alters(band, vdd, False)
        ctl += [f"alter @vvcp[pwl] = [ {pwl_text(pp)} ]",
                f"alter @vvcn[pwl] = [ {pwl_text(pn)} ]"]
        ctl += run_lines(tag, tmax, tstop, out)
    return ctl, first


def build_calibration(c):
    """Bands 0 and 31 at vctl = 0 alone, on the wide schedule."""
    plan = {}
    ctl, first = sweep_runs(c, CAL_BANDS, lambda b: F_NOM[b], (0.0,), CAL_UP, CAL_DN, plan)
    deck = circuit(c, "sweep", first) + ".control\n" + "\n".join(header() + ctl + ["quit"])
    return deck + "\n.endc\n.end\n", plan


def build_sweep(c, f0, f31, bands=BANDS, up=SAFE_UP, dn=SAFE_DN, prefix=""):
    """The sweep of every band not yet measured, on the schedule from the
    calibrated bands (margins up and dn); the retry runs the bands given on
    the calibration's margins, with a tag prefix."""
    est = lambda b: geometric(b, f0, f31)   # noqa: E731
    plan = {}
    measured = {(b, 0.0) for b in CAL_BANDS}
    ctl, first = sweep_runs(c, bands, est, ORDER, up, dn, plan, measured, prefix, DRIFT_SWEEP)
    deck = circuit(c, "sweep", first) + ".control\n" + "\n".join(header() + ctl + ["quit"])
    return deck + "\n.endc\n.end\n", plan


def build_starts(c, centre):
    """The common-mode start of every band and the supply ramps, each
    scheduled from the band's swept frequency at vctl = 0 (centre, Hz by
    band): a start within START_ALLOW cycles of band 0, a cycle to settle,
    CYCLES cycles measured."""
    vdd, out = c["vdd"], c["dir"]
    allow = START_ALLOW / centre[0]
    plan, ctl = {}, []
    for band in BANDS:
        f_lo = centre[band] / SAFE_DN
        tmax = 1.0 / (STEPS * SAFE_UP * centre[band])
        t1 = allow + SETTLE / f_lo
        t2 = t1 + CYCLES / f_lo
        tag = f"cm_{band}"
        plan[("cm", band, 0.0)] = (tag, tmax, t1, t2, True)
        ctl += band_alters(band, vdd, False) + run_lines(tag, tmax, t2, out)
    (out / "ring_ramp.cir").write_text(circuit(c, "ramp") + ".end\n")
    ctl.append(f"source {out}/ring_ramp.cir")
    for band in RAMP_BANDS:
        f_lo = centre[band] / SAFE_DN
        t1 = RAMP_DELAY + RAMP + allow + SETTLE / f_lo
        t2 = t1 + CYCLES / f_lo
        tag = f"ramp_{band}"
        plan[("ramp", band, 0.0)] = (tag, None, t1, t2, True)
        ctl += band_alters(band, vdd, True) + run_lines(tag, RAMP_STEP, t2, out)
    deck = circuit(c, "cm") + ".control\n" + "\n".join(header() + ctl + ["quit"])
    return deck + "\n.endc\n.end\n", plan


# The control and strength devices: every transistor of the ring whose gate
# is on the control (vcp, vcn) or on the legs' bias line (vbp, the V-to-I's
# output), and the points at which their overdrive is read.
CONTROL_NETS = ("vcp", "vcn", "vbp")
OP_BANDS = (0, 31)
OP_VCTL = (-0.8, 0.8)


def vector(dev, model, field):
    """ngspice's name for a parameter of device `dev` inside xring."""
    return f"@m.xring.{dev.lower()}.m{model}[{field}]"


def build_op(c, devices):
    """Operating points at the window's ends (vctl = -0.8 and +0.8 V) at
    bands 0 (every leg switched off) and 31 (every leg on), loaded as on the
    sweep; each device's Vgs, Vds and Vth echoed as
    'opv band vctl name vgs vds vth' (Vds: an extracted netlist may name a
    device's drain and source the other way round; rm.overdrive takes Vgs
    from the terminal that acts as the source)."""
    vdd = c["vdd"]
    ctl = header()
    for band in OP_BANDS:
        ctl += band_alters(band, vdd, False)
        for v in OP_VCTL:
            p, n = vc_pair(v, vdd)
            ctl += [f"alter vvcp dc={p:.4f}", f"alter vvcn dc={n:.4f}", "op"]
            for dev, model in devices:
                ctl += [f"let g = {vector(dev, model, 'vgs')}",
                        f"let d = {vector(dev, model, 'vds')}",
                        f"let t = {vector(dev, model, 'vth')}",
                        f"echo opv {band} {v:+.1f} {dev} $&g $&d $&t"]
            ctl.append("destroy all")
    deck = circuit(c, "op") + ".control\n" + "\n".join(ctl + ["quit"])
    return deck + "\n.endc\n.end\n"


def read_op(log_text, devices):
    """{(band, vctl, device): overdrive} from build_op's echoes; every
    point and device must be there once, or the bench fails."""
    out = {}
    names = {d for d, _ in devices}
    for line in log_text.splitlines():
        w = line.split()
        if len(w) != 7 or w[0] != "opv":
            continue
        key = (int(w[1]), float(w[2]), w[3])
        if key in out:
            raise bl.BenchError(f"operating point read twice: {key}")
        if w[3] not in names:
            raise bl.BenchError(f"operating point of an unknown device {w[3]}")
        out[key] = rm.overdrive(float(w[4]), float(w[6]), float(w[5]))
    want = {(b, v, d) for b in OP_BANDS for v in OP_VCTL for d, _ in devices}
    missing = sorted(want - set(out))
    if missing:
        raise bl.BenchError(f"no operating point for {missing[:4]} ({len(missing)} in all)")
    return out


class OffSchedule(bl.BenchError):
    """A point outside its schedule: too fast for 50 steps a cycle, or too
    slow for MIN_CYCLES cycles in its window."""


def measure_point(c, tag, tmax, t1, t2, start=False):
    """Frequency at ck0 in Hz over [t1, t2], or None where the ring does not
    oscillate there (ck0 crosses vdd/2 neither up nor down). A missing or
    garbled file raises, and so does a run that ends before t2. A swept
    point above 1/(50 tmax), or with fewer than MIN_CYCLES cycles in its
    window, raises OffSchedule. A start check (start) reads a shortfall of
    cycles as no start (None): its window is sized from the band's swept
    frequency, so a ring that started in time fills it; one that runs too
    fast for its steps is returned as measured (it fails the start's 5 %
    anyway). tmax None: no step limit to check (the ramp's steps follow the
    edges)."""
    w = ms.read_wrdata(c["dir"] / f"{tag}.txt")
    t, v = w["time"], w["v(ck0)"]
    if t[-1] < t2 * (1 - 1e-6):
        raise bl.BenchError(f"{tag}: the run ends at {t[-1]:.4g} s, before its window's "
                            f"end at {t2:.4g} s")
    half = c["vdd"] / 2
    rises = ms.crossings(t, v, half, "rise")
    falls = ms.crossings(t, v, half, "fall")
    inside = lambda e: int(((e >= t1) & (e <= t2)).sum())   # noqa: E731
    if inside(rises) + inside(falls) == 0:
        return None                   # no oscillation
    if inside(rises) < MIN_CYCLES + 1:
        if start:
            return None               # no start in time
        raise OffSchedule(f"{tag} ({t1:.4g} to {t2:.4g} s): oscillates, but slower than "
                          f"the schedule allows for {MIN_CYCLES} cycles "
                          f"({inside(rises)} rising edges)")
    f = ms.frequency(t, v, half, t_start=t1, t_stop=t2, min_cycles=MIN_CYCLES)
    if tmax is not None and f * tmax * STEPS > 1.0 + 1e-9 and not start:
        raise OffSchedule(f"{tag} ({t1:.4g} to {t2:.4g} s): {f / 1e6:.1f} MHz is above "
                          f"the schedule's {1 / (tmax * STEPS) / 1e6:.1f} MHz for 50 "
                          f"steps a cycle")
    return f


def run_plan(c, name, deck, plan, off=None):
    """Runs the deck and measures every point of plan. With off (a list),
    swept points outside their schedule are added to it and left out of the
    result; without, they stop the bench."""
    path = c["dir"] / f"{name}.sp"
    path.write_text(deck)
    t0 = time.time()
    spice.run(path, c["dir"] / f"{name}.log")
    log(f"ngspice {name}: {time.time() - t0:.0f} s for {len(plan)} points")
    out = {}
    for key, val in plan.items():
        try:
            out[key] = measure_point(c, *val)
        except OffSchedule as exc:
            if off is None:
                raise
            log(f"off its schedule, to run again: {exc}")
            off.append(key)
    return out


def main():
    t0 = time.time()
    c = bl.corner()
    vdd = c["vdd"]
    log(f"ring bench at {c['name']}: {vdd} V, {c['temp']} C")
    try:
        netlist = Path(c["netlist"]).read_text()
    except OSError as exc:
        raise bl.BenchError(f"cannot read {c['netlist']}: {exc}") from exc
    devices_n = rm.device_count(netlist, "hipq_ring")
    ctl_devs = rm.gated_devices(netlist, CONTROL_NETS, "hipq_ring")
    if not ctl_devs:
        raise bl.BenchError(f"no transistor of hipq_ring is gated by {CONTROL_NETS}")
    path = c["dir"] / "ring_op.sp"
    path.write_text(build_op(c, ctl_devs))
    spice.run(path, c["dir"] / "ring_op.log")
    vov = read_op((c["dir"] / "ring_op.log").read_text(errors="replace"), ctl_devs)
    worst = min(vov, key=vov.get)
    for d, _ in ctl_devs:
        log(f"overdrive {d}: " + ", ".join(f"band {b} {v:+.1f} V {vov[(b, v, d)]:.3f}"
                                         for b in OP_BANDS for v in OP_VCTL))
    log(f"devices {devices_n}; least overdrive {vov[worst]:.3f} V at {worst}")
    f = run_plan(c, "ring_cal", *build_calibration(c))
    f0, f31 = f[("sweep", 0, 0.0)], f[("sweep", 31, 0.0)]
    if f0 is None or f31 is None or f31 <= f0:
        raise bl.BenchError(f"calibration: band 0 {f0} Hz, band 31 {f31} Hz at vctl = 0: "
                            "no schedule can be formed")
    log(f"calibration: band 0 {f0 / 1e6:.1f} MHz, band 31 {f31 / 1e6:.1f} MHz "
        f"({f0 / F_NOM[0]:.3f} and {f31 / F_NOM[31]:.3f} of the nominal)")
    off = []
    f.update(run_plan(c, "ring", *build_sweep(c, f0, f31), off))
    if off:
        # a bank far from the schedule's shape (a slipped bit, another
        # design): the bands concerned run once more, on the calibration's
        # wide margins, and replace every reading of theirs
        again = sorted({b for (_, b, _) in off})
        log(f"bands run again on wide margins: {again}")
        f.update(run_plan(c, "ring_retry", *build_sweep(c, f0, f31, again, CAL_UP, CAL_DN, "re_")))
    centre = {b: f[("sweep", b, 0.0)] for b in BANDS}
    if any(x is None for x in centre.values()):
        raise bl.BenchError("bands with no oscillation at vctl = 0: "
                            f"{[b for b, x in centre.items() if x is None]}")
    f.update(run_plan(c, "ring_start", *build_starts(c, centre)))
    mhz = {k: (None if v is None else v / 1e6) for k, v in f.items()}

    rows = ["band,vctl,mhz"]
    for band in BANDS:
        for v in VCTL:
            x = mhz[("sweep", band, v)]
            rows.append(f"{band},{v:+.1f},{'' if x is None else f'{x:.2f}'}")
    (c["dir"] / "ring_table.csv").write_text("\n".join(rows) + "\n")

    sweeps = [[mhz[("sweep", b, v)] for v in VCTL] for b in BANDS]
    for b in BANDS:
        log(f"band {b:2d}: " + " ".join("---" if x is None else f"{x:.1f}" for x in sweeps[b])
            + f"  (schedule {geometric(b, f0, f31) / 1e6:.1f} MHz at 0)")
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
    log(f"rail_stalls {stalls}, start_fails {fails}")

    # a band with a hole in its window cannot give a span (it is a stall
    # too): no range, overlap or gain figure is formed, and the bench fails
    win = [[mhz[("sweep", b, v)] for v in rm.WINDOW] for b in BANDS]
    spans = [rm.band_span(w) for w in win]
    overlap = rm.overlap_pct(spans)
    kv = [(mhz[("sweep", b, -0.4)], mhz[("sweep", b, 0.0)], mhz[("sweep", b, 0.4)]) for b in BANDS]
    kmin, kmax = rm.kvco_range(kv)
    smin, smax = rm.slope_range(win)

    log("band   -1.8   -0.8   -0.4      0   +0.4   +0.8   +1.8   Kvco/f  local slopes"
        "                  step%  overlap%")
    for b in BANDS:
        cells = " ".join("   --- " if x is None else f"{x:7.1f}" for x in sweeps[b])
        k = rm.kvco_per_volt(*kv[b])
        sl = " ".join(f"{x:5.3f}" for x in rm.local_slopes(win[b]))
        extra = ""
        if b:
            extra = (f"  {100 * (mhz[('sweep', b, 0.0)] / mhz[('sweep', b - 1, 0.0)] - 1):5.2f}"
                     f"  {rm.overlap_pct(spans[b - 1:b + 1]):7.2f}")
        log(f"{b:4d} {cells}  {k:6.3f}  {sl}{extra}")
    log("start (cm, ramp) at vctl = 0: " + ", ".join(
        f"{b}:{mhz[('cm', b, 0.0)] or 0:.0f}/{mhz.get(('ramp', b, 0.0)) or 0:.0f}" for b in BANDS))
    log(f"total {time.time() - t0:.0f} s")

    print(f"fmin_mhz = {spans[0][0]:.1f}")
    print(f"fmax_mhz = {spans[-1][1]:.1f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"rail_stalls = {stalls}")
    print(f"start_fails = {fails}")
    print(f"kvco_min = {kmin:.4f}")
    print(f"kvco_max = {kmax:.4f}")
    print(f"kvco_slope_min = {smin:.4f}")
    print(f"kvco_slope_max = {smax:.4f}")
    print(f"devices = {devices_n}")
    print(f"ctl_vov_min_v = {vov[worst]:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError, rm.RingMathError) as exc:
        log(f"ring bench failed: {exc}")
        sys.exit(1)
