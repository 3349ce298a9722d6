"""The model's fit: HIPQ's blocks measured at one corner, and the fit file.

Every figure here comes from ngspice runs of the cells through signoff's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (schematic), at the corner that signoff
runs the bench at. The decks:

  ring   hipq_ring with hipq_qbuf, the lane loads on every phase and the
         divider's clock input (a kit inverter) on cdiv; vcp and vcn from
         sources through 5 kOhm of kit poly onto 2 pF of kit MIM, the band
         bits through 1 kOhm. Many points run in one ngspice process, the
         circuit altered between runs; each point is a transient of its own
         from the operating point at its band and control and a kick. The
         frequency is read at ck0 over at least 5 cycles after 2 cycles from
         the kick, at which the ring already reads as after long running
         (SETTLE), 62.5 steps a cycle at the schedule's estimate (50 at the
         fastest it allows). Each run's step and length come
         from an estimate of its frequency (RingTable.estimate) widened by a
         margin; a run too slow for its window or too fast for its step is
         run again on an estimate from its first run, and a point still
         outside its schedule after three runs stops the fit (FitError).
  pump   hipq_cp with its own hipq_bias. One copy has vcp and vcn held by
         sources through 1 kOhm of kit poly: the bias's start (en to ok),
         the hold leak at both window ends (en low), then idle, up and dn at
         vctl = 0 (en high, trim 2). The current a side is half the
         difference of the currents into vcp and into vcn (the common mode
         that the CMFB adds drops out); up and dn are taken against idle.
         A second copy drives hipq_lf (outputs and C1 nodes) with en low:
         the pre ties as the check and a search run them (hipq.tie: 01,
         then 11, 10 and 01 again, each held 2 us), from which the ties'
         resistances are fitted.
  filter hipq_lf alone, its admittance at vcp (ac): R, C1, C2 a side.
  pfd    hipq_pfd, ref and fb through kit-inverter drivers, up, upb, dn,
         dnb each into a pump switch's gates, wide and stuck into a logic
         input: the reset pulse (up and dn both high), the wide threshold
         as the offset |fb - ref| at its inputs (fb late and early by 0.02
         to 0.77 ns, then 10 ps steps around each transition) and the stuck
         delay (arm high, one fb edge missing: up's rise to stuck's).
  div    hipq_div at N = 16 clocked through hipq_qbuf's cdiv by the ring at
         the band and vctl given: clock edge to fb edge.

The fit file (HIPQ integration notes, "The model's fit file") is written by
write_fit and read back by read_fit.
"""

from __future__ import annotations

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from hipq import benchlib as bl
from hipq import loopgain as lg
from hipq import measure as ms
from hipq import spice
from hipq import tie

WINDOW = (-0.8, -0.4, 0.0, 0.4, 0.8)
TRIM = 2


class FitError(RuntimeError):
    """A block measurement or a fit file that cannot be used."""


def log(msg):
    print(msg, file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# The fit and its file


@dataclass
class Fit:
    corner: str
    vdd: float
    r_ohm: float = math.nan
    c1_f: float = math.nan
    c2_f: float = math.nan
    icp: dict = field(default_factory=dict)    # trim: (up A, dn A) a side
    leak: dict = field(default_factory=dict)   # vctl: A a side, + raises vctl
    pfd_reset_s: float = math.nan
    pfd_wide_s: float = math.nan
    pfd_stuck_s: float = math.nan
    div_delay_s: float = math.nan
    bias_start_s: float = math.nan
    pre_tau_s: float = math.nan
    ring: dict = field(default_factory=dict)   # band: {vctl: Hz}
    pre_v: float = math.nan        # |vctl| of the pre 10 and 11 ties (optional)
    hold_leak: float = math.nan    # A a side with en low, + raises vctl (optional)
    pre_r_ohm: float = math.nan    # the ties' resistances (optional): at the outputs,
    pre_rz_ohm: float = math.nan   # at C1's nodes,
    pre_rl_ohm: float = math.nan   # and the ladder's own a side at the 10 and 11 taps

    OPTIONAL = ("pre_v", "hold_leak", "pre_r_ohm", "pre_rz_ohm", "pre_rl_ohm")

    SCALARS = ("r_ohm", "c1_f", "c2_f", "pfd_reset_s", "pfd_wide_s", "pfd_stuck_s",
               "div_delay_s", "bias_start_s", "pre_tau_s")

    def table(self, band):
        """The band's (vctl, Hz) points, vctl rising."""
        if band not in self.ring:
            raise FitError(f"band {band} is not in the fit")
        return sorted(self.ring[band].items())

    def check(self):
        """Raise FitError unless every entry is there, finite and of the
        right sign."""
        for name in self.SCALARS:
            v = getattr(self, name)
            if not (isinstance(v, float) and math.isfinite(v) and v > 0):
                raise FitError(f"{name} is missing or not positive: {v!r}")
        if not math.isfinite(self.vdd) or self.vdd <= 0:
            raise FitError(f"vdd is not positive: {self.vdd!r}")
        if TRIM not in self.icp:
            raise FitError(f"no pump current at trim {TRIM}")
        for trim, (up, dn) in self.icp.items():
            if not (0 <= trim <= 7 and up > 0 and dn > 0
                    and math.isfinite(up) and math.isfinite(dn)):
                raise FitError(f"pump current at trim {trim}: {up!r}, {dn!r}")
        if not {-0.8, 0.8} <= set(self.leak):
            raise FitError(f"leak needs vctl -0.8 and +0.8 V, has {sorted(self.leak)}")
        if not all(math.isfinite(x) for x in self.leak.values()):
            raise FitError(f"leak not finite: {self.leak}")
        for name in self.OPTIONAL:
            v = getattr(self, name)
            if not (isinstance(v, float) and (math.isnan(v) or math.isfinite(v))):
                raise FitError(f"{name} is not a number: {v!r}")
        for name in ("pre_v", "pre_r_ohm", "pre_rz_ohm", "pre_rl_ohm"):
            v = getattr(self, name)
            if not (math.isnan(v) or v > 0):
                raise FitError(f"{name} is not positive: {v!r}")
        if not math.isnan(self.pre_rl_ohm) and math.isnan(self.pre_r_ohm) \
                and math.isnan(self.pre_rz_ohm):
            raise FitError("pre_rl_ohm without pre_r_ohm or pre_rz_ohm")
        if not self.ring:
            raise FitError("no ring points")
        for band, pts in self.ring.items():
            if not (0 <= band <= 31):
                raise FitError(f"band {band} out of 0..31")
            try:
                lg.band_table(pts.items())
            except lg.LoopError as exc:
                raise FitError(f"band {band}: {exc}") from exc


def write_fit(fit, path, source=""):
    """Write the fit file: one entry a line, SI units, '#' comments."""
    fit.check()
    g = "{:.6g}".format
    lines = [
        "# HIPQ model fit: block measurements at one corner (schematic, ngspice)",
    ]
    if source:
        lines.append(f"# {source}")
    lines += [
        f"corner {fit.corner}",
        f"vdd {g(fit.vdd)}",
        f"r_ohm {g(fit.r_ohm)}            # filter R a side",
        f"c1_f {g(fit.c1_f)}             # filter C1 a side",
        f"c2_f {g(fit.c2_f)}             # filter C2 a side",
    ]
    for trim in sorted(fit.icp):
        up, dn = fit.icp[trim]
        lines.append(f"icp {trim} {g(up)} {g(dn)}   # trim, up and dn current a side (A)")
    for v in sorted(fit.leak):
        lines.append(f"leak {v:.1f} {g(fit.leak[v])}   "
                     "# vctl, idle net current a side with en high (A, + raises vctl)")
    if not math.isnan(fit.hold_leak):
        lines.append(f"hold_leak {g(fit.hold_leak)}   # en low: the larger of the "
                     "window ends' (A a side, + raises vctl)")
    if not math.isnan(fit.pre_v):
        lines.append(f"pre_v {g(fit.pre_v)}   # |vctl| of the pre ties 10 and 11")
    for name, what in (("pre_r_ohm", "tie at each output"),
                       ("pre_rz_ohm", "tie at each C1 node"),
                       ("pre_rl_ohm", "the ladder a side at the 10 and 11 taps")):
        if not math.isnan(getattr(fit, name)):
            lines.append(f"{name} {g(getattr(fit, name))}   # {what}")
    lines += [
        f"pfd_reset_s {g(fit.pfd_reset_s)}",
        f"pfd_wide_s {g(fit.pfd_wide_s)}",
        f"pfd_stuck_s {g(fit.pfd_stuck_s)}",
        f"div_delay_s {g(fit.div_delay_s)}",
        f"bias_start_s {g(fit.bias_start_s)}",
        f"pre_tau_s {g(fit.pre_tau_s)}",
    ]
    for band in sorted(fit.ring):
        for v, f in sorted(fit.ring[band].items()):
            lines.append(f"ring {band} {v:.4g} {f:.7g}")
    Path(path).write_text("\n".join(lines) + "\n")


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_fit(path):
    """Read a fit file back; any unknown, repeated, garbled or missing entry
    raises FitError."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise FitError(f"{path}: cannot read: {exc}") from exc
    fit, seen = None, set()
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].split()
        if not line:
            continue
        key, args = line[0], line[1:]
        where = f"{path}:{no}"

        def nums(count):
            if len(args) != count or not all(re.fullmatch(_NUM, a) for a in args):
                raise FitError(f"{where}: {key} needs {count} numbers: {raw!r}")
            return [float(a) for a in args]

        if key == "corner":
            if len(args) != 1 or fit is not None:
                raise FitError(f"{where}: corner must come once, first: {raw!r}")
            fit = Fit(corner=args[0], vdd=math.nan)
            continue
        if fit is None:
            raise FitError(f"{where}: {key} before corner")
        if key in ("vdd",) + Fit.OPTIONAL + Fit.SCALARS:
            if key in seen:
                raise FitError(f"{where}: {key} given twice")
            seen.add(key)
            setattr(fit, key, nums(1)[0])
        elif key == "icp":
            t, up, dn = nums(3)
            if t != int(t) or int(t) in fit.icp:
                raise FitError(f"{where}: bad or repeated trim {args[0]}")
            fit.icp[int(t)] = (up, dn)
        elif key == "leak":
            v, i = nums(2)
            if v in fit.leak:
                raise FitError(f"{where}: leak at {v} given twice")
            fit.leak[v] = i
        elif key == "ring":
            b, v, f = nums(3)
            if b != int(b):
                raise FitError(f"{where}: band {args[0]} is not whole")
            pts = fit.ring.setdefault(int(b), {})
            if v in pts:
                raise FitError(f"{where}: band {int(b)} at {v} V given twice")
            pts[v] = f
        else:
            raise FitError(f"{where}: unknown entry {key!r}")
    if fit is None:
        raise FitError(f"{path}: no corner line")
    fit.check()
    return fit


# ---------------------------------------------------------------------------
# Deck pieces


def _pwl_pin(name, node, points, vdd):
    """A logic pin from a pwl source (levels 0/1 at times, 100 ps edges)
    through 1 kOhm of kit poly, with 5 fF of wire."""
    pts = ["0", f"{vdd * points[0][1]:.4f}"]
    level = points[0][1]
    for t, lv in points[1:]:
        if lv == level:
            continue
        pts += [f"{t:.6g}", f"{vdd * level:.4f}", f"{t + 100e-12:.6g}", f"{vdd * lv:.4f}"]
        level = lv
    return (f"v{name} {node}_s 0 pwl({' '.join(pts)})\n"
            f"xr{name} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1\n"
            f"c{name} {node} 0 5f\n")


def _run(c, name, deck):
    path = c["dir"] / f"{name}.sp"
    path.write_text(deck)
    spice.run(path, c["dir"] / f"{name}.log")


# ---------------------------------------------------------------------------
# Ring


STEPS = 50          # steps a cycle at the fastest the schedule allows
UP = 1.25           # and the schedule allows UP x its estimate at least, so
                    # that every point runs 62.5 steps a cycle at its
                    # estimate: the frequency read moves with the step (the
                    # earlier schedule ran 62.5 to 110; ss_hot, band 31:
                    # -0.021 % at 62.5 steps a cycle and +0.016 % at 125
                    # against 83)
SETTLE = 2          # cycles from the point's start (its kick) to its window,
                    # which then opens on the third rising edge: the ring
                    # reads as after long running (vctl = 0, 150-cycle runs:
                    # 8-cycle windows from the third edge to the hundredth
                    # within 0.003 % at band 27 and 0.009 % at band 0 of the
                    # last 40 cycles at tt; at ss_hot band 31 the 5-cycle
                    # window from the third edge reads +0.010 %, from the
                    # fourth on within 0.001 %; from the second edge band 27
                    # reads +0.016 % at tt)
CYCLES = 5          # cycles in the window: readings of 5 cycles along a
                    # settled run scatter by 0.0027 % rms at band 27 and
                    # 0.0050 % at band 0 (8 cycles: 0.0019 and 0.0034 %)
MARGIN = 1.05       # the window's margin on an estimate from the same band
MARGIN_CODE = 0.005  # and more for each code between it and the measured band


@dataclass
class RingPoint:
    band: int
    vctl: float
    f_est: float          # Hz, the schedule's estimate
    up: float = UP        # the schedule holds up to up x f_est (step)
    down: float = MARGIN  # and down to f_est / down (length)

    @property
    def tag(self):
        return f"r{self.band}_{'m' if self.vctl < 0 else 'p'}{abs(self.vctl) * 1000:.0f}"

    def schedule(self):
        """(longest step, run length, window start) in s: 50 steps a cycle
        at up x f_est; SETTLE cycles, then CYCLES + 1 for the window, both
        at f_est / down."""
        tmax = 1.0 / (STEPS * self.up * self.f_est)
        tfrom = SETTLE * self.down / self.f_est
        tstop = tfrom + (CYCLES + 1) * self.down / self.f_est
        return tmax, tstop, tfrom


def divider_load(vdd, n=16):
    """hipq_div running at N = n on cdiv, with fb into the PFD's and the
    logic's clock inputs: the ring's load as in the loop."""
    p, s = n // 2 - 5, n % 2
    d = "* the divider on cdiv, running at N = %d (released at 3 ns)\n" % n
    d += "xdiv vdda 0 cdiv p[1] p[0] s rstn fb hipq_div\n"
    d += _pwl_pin("p1", "p[1]", [(0, (p >> 1) & 1)], vdd)
    d += _pwl_pin("p0", "p[0]", [(0, p & 1)], vdd)
    d += _pwl_pin("s", "s", [(0, s)], vdd)
    d += _pwl_pin("rstn", "rstn", [(0, 0), (3e-9, 1)], vdd)
    d += "* fb's loads: the PFD's and the logic's clock inputs\n"
    for k in range(2):
        d += (f"xfn{k} fl{k} fb 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"
              f"xfp{k} fl{k} fb vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2\n")
    return d


def ring_circuit(c, title, divider=False):
    """The ring's deck; its load on cdiv is the divider's clock input (a
    kit inverter) or, with divider, the whole divider running at N = 16."""
    vdd = c["vdd"]
    d = bl.frame(c, title)
    d += f"vdd vdda 0 {vdd:.4f}\n"
    for node in ("vcp", "vcn"):
        # 5 kOhm of kit poly (0.35 um wide, 5 squares) onto 2 pF of kit MIM
        d += (f"v{node} {node}_s 0 dc {vdd / 2:.4f}\n"
              f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=1.75 mult=1\n"
              f"xc{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1\n")
    for b in range(5):
        d += (f"vband{b} band[{b}]_s 0 dc 0\n"
              f"xrband{b} band[{b}]_s band[{b}] 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1\n"
              f"cband{b} band[{b}] 0 5f\n")
    d += bl.ring_loaded(c["netlist"], div_input=not divider)
    if divider:
        d += divider_load(vdd)
    d += bl.ring_kick("xring", vdd)
    d += ".save v(ck0)\n"
    return d


def _ring_alters(p, vdd):
    out = [f"alter vband{b} dc={vdd if (p.band >> b) & 1 else 0.0:.4f}" for b in range(5)]
    out += [f"alter vvcp dc={vdd / 2 + p.vctl / 2:.4f}",
            f"alter vvcn dc={vdd / 2 - p.vctl / 2:.4f}"]
    return out


def read_point(path, p, vdd):
    """One point's run (wrdata of v(ck0)) read against its schedule: the
    frequency in Hz over the window, None where ck0 shows fewer than 3 rising
    edges from the window's start (no oscillation), or a RingPoint to run
    again: too slow for CYCLES cycles in the window (estimated from the
    edges it has), or faster than the step allows 50 steps a cycle for.
    A missing or garbled file, or a run that ends before its length, raises
    FitError."""
    tmax, tstop, tfrom = p.schedule()
    try:
        w = ms.read_wrdata(path)
    except ms.MeasureError as exc:
        raise FitError(f"ring point {p.band} at {p.vctl:+.1f} V: {exc}") from exc
    if "v(ck0)" not in w:
        raise FitError(f"{path}: no v(ck0) column")
    t, v = w["time"], w["v(ck0)"]
    if t[-1] < tstop * (1 - 1e-5):          # the deck gives tstop to 6 digits
        raise FitError(f"{path}: the run ends at {t[-1]:.4g} s, before {tstop:.4g} s")
    rises = ms.crossings(t, v, vdd / 2, "rise")
    inside = rises[rises >= tfrom]
    if inside.size < 3:
        return None
    if inside.size < CYCLES + 1:
        f = (rises.size - 1) / (rises[-1] - rises[0])
        return RingPoint(p.band, p.vctl, f, 1.3, 1.6)
    f = ms.frequency(t, v, vdd / 2, t_start=tfrom, min_cycles=CYCLES)
    if f * tmax * STEPS > 1.0 + 1e-9:
        return RingPoint(p.band, p.vctl, f, 1.3, 1.3)
    return f


def run_ring(c, points, name, divider=False):
    """Run every point in one ngspice process, each from its own start (the
    operating point at its band and control, then the kick); returns
    {(band, vctl): Hz or None (no oscillation)} and the points whose
    schedule did not hold them (to be run again with a better estimate)."""
    d = ring_circuit(c, f"model fit: ring points ({name}) at {c['name']}", divider)
    ctl = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for p in points:
        tmax, tstop, _ = p.schedule()
        ctl += _ring_alters(p, c["vdd"])
        ctl += [f"tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}",
                f"wrdata {c['dir']}/{name}_{p.tag}.txt v(ck0)",
                "destroy all"]
    ctl.append("quit")
    _run(c, name, d + ".control\n" + "\n".join(ctl) + "\n.endc\n.end\n")
    out, redo = {}, []
    for p in points:
        got = read_point(c["dir"] / f"{name}_{p.tag}.txt", p, c["vdd"])
        if isinstance(got, RingPoint):
            redo.append(got)
        else:
            out[(p.band, p.vctl)] = got
    return out, redo


class RingTable:
    """Measured ring points, run in batches; each batch is one ngspice
    process. Estimates for new points come from the nearest measured point
    (4.9 % a code, Kvco/f 0.1 per volt), or a first guess for code 16. The
    window's margin is MARGIN on the same band (f(-0.8 V)/f(0) and
    f(+0.8 V)/f(0) read 0.915 to 0.932 and 1.074 to 1.096 in the model
    bench's fits at tt, ss_hot and ff_cold: within 1.5 % of the estimate's
    0.92 and 1.08) and MARGIN_CODE more for each code away (bands 0 and 31
    read within 7.7 % of their estimates from band 16 there, against the
    margin's 13 and 12.5 %); the step's is UP at least."""

    STEP = 1.049
    KVCO = 0.1

    def __init__(self, c, guess16, divider=False):
        self.c = c
        self.divider = divider
        self.f = {}
        self.guess16 = guess16
        self.batches = 0
        self.runs = 0

    def estimate(self, band, vctl):
        known = [(b, v, f) for (b, v), f in self.f.items() if f]
        if not known:
            return self.guess16 * self.STEP ** (band - 16) * (1 + self.KVCO * vctl), 2.2
        b0, v0, f0 = min(known, key=lambda k: (abs(k[0] - band), abs(k[1] - vctl)))
        est = f0 * self.STEP ** (band - b0) * (1 + self.KVCO * vctl) / (1 + self.KVCO * v0)
        return est, min(MARGIN + MARGIN_CODE * abs(band - b0), 1.8)

    def measure(self, keys):
        keys = sorted({k for k in keys if k not in self.f})
        if not keys:
            return
        pts = []
        for band, vctl in keys:
            est, m = self.estimate(band, vctl)
            pts.append(RingPoint(band, vctl, est, max(m, UP), m))
        for attempt in range(3):
            self.batches += 1
            self.runs += len(pts)
            got, redo = run_ring(self.c, pts, f"ring{self.batches}", self.divider)
            self.f.update(got)
            if not redo:
                return
            log(f"ring: {len(redo)} points run again with a schedule from their first run")
            pts = redo
        raise FitError(f"ring points {[(p.band, p.vctl) for p in pts]} do not fit a schedule")

    def get(self, band, vctl):
        """A measured point (Hz); KeyError((band, vctl)) when not measured."""
        if (band, vctl) not in self.f:
            raise KeyError((band, vctl))
        f = self.f[(band, vctl)]
        if f is None:
            raise FitError(f"band {band} does not oscillate at vctl {vctl:+.1f} V")
        return f

    def points(self, band):
        """The band's window points [(vctl, Hz)]; KeyError for the first
        one not measured."""
        return [(v, self.get(band, v)) for v in WINDOW]

    def at(self, band, vctl):
        """The band's frequency at any vctl, linear on its window points
        (the end segments continued beyond them, as the model does)."""
        if (band, vctl) in self.f:
            return self.get(band, vctl)
        return lg.freq_at(self.points(band), vctl, extrapolate=True)


def reachable_bands(table, ns, pre_v, fref=lg.F_REF):
    """Measure what calibration reads for every N in ns (the search at
    vctl = 0, the check at the pre ties' +-pre_v), then the window points of
    every band it visits or can choose, and of the chosen bands' neighbours.

    Returns ({n: (chosen codes, can_fail)}, bands with window points)."""
    f_zero = lambda b: table.get(b, 0.0)                              # noqa: E731
    f_end = lambda b: (table.at(b, -pre_v), table.at(b, pre_v))       # noqa: E731
    table.measure([(16, 0.0)])
    for _ in range(12):          # the search's path, a level a batch at worst
        missing = set()
        for n in ns:
            try:
                lg.search_results(f_zero, n, fref)
            except KeyError as exc:
                missing.add(exc.args[0])
        if not missing:
            break
        # guess the rest of each path from estimates, so that most of it
        # comes in one batch
        guess = set(missing)
        est = lambda b: table.f.get((b, 0.0)) or table.estimate(b, 0.0)[0]  # noqa: E731
        for n in ns:
            finals, visited = lg.search_results(est, n, fref)
            guess |= {(b, 0.0) for b in visited | finals}
        table.measure(guess)
    else:
        raise FitError("the search's path did not close")
    finals, visited = set(), set()
    for n in ns:
        f, v = lg.search_results(f_zero, n, fref)
        finals |= f
        visited |= v
    # every code the check can reach (a search result and one code either
    # side), and every code the search visits, at the window's points
    want = set(visited)
    for code in finals:
        want |= {b for b in (code - 1, code, code + 1) if 0 <= b <= 31}
    table.measure({(b, v) for b in want for v in WINDOW})
    choices = {}
    for n in ns:
        chosen, can_fail, _ = lg.calibration_choices(f_zero, f_end, n, fref)
        choices[n] = (chosen, can_fail)
    full = set(want)
    for chosen, _ in choices.values():
        full |= {b for code in chosen for b in (code - 1, code, code + 1) if 0 <= b <= 31}
    table.measure({(b, v) for b in full for v in WINDOW})
    return choices, full


# The points of a band that calibration reads: the search's vctl = 0 and the
# check's two ties (near the window's ends).
CAL_POINTS = (-0.8, 0.0, 0.8)


def other_bands(table, skip):
    """Every band not in skip at the points calibration reads, for the
    model's cases that move the target across the whole bank (targets between
    bands and at both ends of it)."""
    table.measure({(b, v) for b in range(32) if b not in skip for v in CAL_POINTS})


# ---------------------------------------------------------------------------
# Filter


def measure_filter(c):
    """R, C1 and C2 a side of hipq_lf from its admittance at vcp."""
    vdd = c["vdd"]
    d = bl.frame(c, f"model fit: filter admittance at {c['name']}")
    d += (f"vp vcp 0 dc {vdd / 2:.4f} ac 1\n"
          f"vn vcn 0 dc {vdd / 2:.4f}\n"
          "xlf vcp vcn zp zn 0 hipq_lf\n"
          ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          "ac dec 10 1e3 1e9\n"
          f"wrdata {c['dir']}/filter.txt i(vp)\n.endc\n.end\n")
    _run(c, "filter", d)
    return fit_filter(*_read_ac(c["dir"] / "filter.txt", "i(vp)"))


def _read_ac(path, name):
    """ngspice wrdata of a complex vector: frequency, real, imag columns."""
    try:
        rows = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as exc:
        raise FitError(f"{path}: {exc}") from exc
    if rows.ndim != 2 or rows.shape[1] < 3 or rows.shape[0] < 10:
        raise FitError(f"{path}: not an ac record of {name}")
    f = rows[:, 0]
    # the source's current flows into its + terminal: the admittance is -i
    y = -(rows[:, 1] + 1j * rows[:, 2])
    return f, y


def fit_filter(f, y):
    """R, C1, C2 of Y = s C2 + s C1 / (1 + s R C1) from an admittance record
    (Hz, S); the record must span the zero and reach well above the pole.
    Raises FitError if the fit misses any point by more than 2 %."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=complex)
    w = 2 * np.pi * f
    lo, hi = 0, len(f) - 1
    ct = y[lo].imag / w[lo]                       # C1 + C2
    c2 = y[hi].imag / w[hi]
    r = 1.0 / y[hi].real if y[hi].real > 0 else math.nan
    for _ in range(50):
        c1 = ct - c2
        if not (c1 > 0 and c2 > 0 and r > 0):
            raise FitError(f"filter fit diverged: R {r}, C1 {c1}, C2 {c2}")
        # C2 from the top point less C1's branch; R from it; C1 + C2 from
        # the bottom point less R's effect
        s = 1j * w
        y1 = s * c1 / (1 + s * r * c1)
        c2 = (y[hi] - y1[hi]).imag / w[hi]
        r = (1.0 / (y[hi] - s[hi] * c2)).real
        c1 = -1.0 / (w[lo] * (1.0 / (y[lo] - s[lo] * c2)).imag)
        ct = c1 + c2
    c1 = ct - c2
    s = 1j * w
    model = s * c2 + s * c1 / (1 + s * r * c1)
    err = float(np.max(np.abs(model - y) / np.abs(y)))
    if not err < 0.02:
        raise FitError(f"filter fit misses the admittance by {100 * err:.1f} %")
    return r, c1, c2


# ---------------------------------------------------------------------------
# Pump, its bias and the pre ties


# times of the pump deck (s): copy A's states, each read over its window
T_BIAS_EN = 10e-9
T_HOLD_P = (0.6e-6, 0.8e-6)     # en low, vctl +0.8 V: hold leak
T_HOLD_M = (0.9e-6, 1.1e-6)     # en low, vctl -0.8 V
T_IDLE_M = (1.2e-6, 1.4e-6)     # en high, idle, vctl -0.8 V: leak in lock
T_IDLE_P = (1.5e-6, 1.7e-6)     # en high, idle, vctl +0.8 V
T_IDLE = (1.8e-6, 2.0e-6)       # en high, idle, vctl 0
T_UP = (2.2e-6, 2.4e-6)         # up
T_DN = (2.6e-6, 2.8e-6)         # dn
T_PUMP_END = max(2.8e-6, tie.T_END)   # copy B runs the tie sequence (hipq.tie)


def pump_deck(c):
    vdd = c["vdd"]
    hm = vdd / 2
    d = bl.frame(c, f"model fit: pump, bias and pre ties at {c['name']}")
    d += f"vdda vdda 0 {vdd:.4f}\nvddb vddb 0 {vdd:.4f}\n"
    d += f"vdda2 vdda2 0 {vdd:.4f}\nvddb2 vddb2 0 {vdd:.4f}\n"
    # copy A: outputs held, currents read at the holding sources; vctl
    # +0.8, -0.8, +0.8, 0 V, moved in 10 ns between the windows
    steps = [(0.85e-6, -0.8), (1.45e-6, 0.8), (1.75e-6, 0.0)]
    vp = [(0.0, 0.8)]
    for tt, v in steps:
        vp += [(tt, vp[-1][1]), (tt + 10e-9, v)]
    for node, sign in (("vcp", 1), ("vcn", -1)):
        pts = " ".join(f"{tt:.6g} {hm + sign * v / 2:.4f}" for tt, v in vp)
        d += (f"vh{node} {node}_s 0 pwl({pts})\n"
              f"xrh{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1\n")
    en_on = 1.15e-6
    d += _pwl_pin("ben", "ben", [(0, 0), (T_BIAS_EN, 1)], vdd)
    d += _pwl_pin("en", "en", [(0, 0), (en_on, 1)], vdd)
    up_on, up_off = T_UP[0] - 0.1e-6, T_UP[1] + 0.05e-6
    dn_on = T_DN[0] - 0.1e-6
    d += _pwl_pin("up", "up", [(0, 0), (up_on, 1), (up_off, 0)], vdd)
    d += _pwl_pin("upb", "upb", [(0, 1), (up_on, 0), (up_off, 1)], vdd)
    d += _pwl_pin("dn", "dn", [(0, 0), (dn_on, 1)], vdd)
    d += _pwl_pin("dnb", "dnb", [(0, 1), (dn_on, 0)], vdd)
    for b, lv in ((2, (TRIM >> 2) & 1), (1, (TRIM >> 1) & 1), (0, TRIM & 1)):
        d += _pwl_pin(f"t{b}", f"trim[{b}]", [(0, lv)], vdd)
        d += _pwl_pin(f"bt{b}", f"btrim{b}", [(0, lv)], vdd)
    d += _pwl_pin("p1", "pre[1]", [(0, 0)], vdd)
    d += _pwl_pin("p0", "pre[0]", [(0, 0)], vdd)
    # the C1 ties' outputs sit on the held outputs, where C1 would be in DC
    d += ("xba vddb 0 ben ib_cp ib_cmfb ok hipq_bias\n"
          "xcpa vdda 0 up upb dn dnb en pre[1] pre[0] trim[2] trim[1] trim[0] "
          "ib_cp ib_cmfb vcp vcn vcp vcn hipq_cp\n")
    # copy B: into the filter, en low, the tie sequence from a settled 01
    d += _tie_copy(tie.SEQUENCE, 0.0, vdd)
    d += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 1n {T_PUMP_END:.6g} 0 1n\n"
          f"wrdata {c['dir']}/pump.txt i(vhvcp) i(vhvcn) v(ben) v(ok) v(bvcp) v(bvcn) "
          "v(bzp) v(bzn) v(bpre0) v(bpre1)\n"
          ".endc\n.end\n")
    return d


def _tie_copy(seq, vctl, vdd):
    """hipq_cp with its own hipq_bias (en at ben) into hipq_lf, en low,
    pre through a sequence of hipq.tie, the filter settled at vctl: copy B
    of the pump deck, and the tie deck's one copy."""
    hm = vdd / 2
    levels = {"00": (0, 0), "01": (0, 1), "10": (1, 0), "11": (1, 1)}
    d = _pwl_pin("bp1", "bpre1", [(t, levels[p][0]) for p, t in seq], vdd)
    d += _pwl_pin("bp0", "bpre0", [(t, levels[p][1]) for p, t in seq], vdd)
    d += _pwl_pin("bzero", "bzero", [(0, 0)], vdd)
    d += _pwl_pin("bone", "bone", [(0, 1)], vdd)
    d += ("xbb vddb2 0 ben bib_cp bib_cmfb bok hipq_bias\n"
          "xcpb vdda2 0 bzero bone bzero bone bzero bpre1 bpre0 btrim2 btrim1 btrim0 "
          "bib_cp bib_cmfb bvcp bvcn bzp bzn hipq_cp\n"
          "xlfb bvcp bvcn bzp bzn 0 hipq_lf\n"
          "* the ring's control inputs: 20 fF of wire a side between the blocks\n"
          "cwbp bvcp 0 20f\ncwbn bvcn 0 20f\n")
    vp, vn = hm + vctl / 2, hm - vctl / 2
    d += f".ic v(bvcp)={vp:.4f} v(bvcn)={vn:.4f} v(bzp)={vp:.4f} v(bzn)={vn:.4f}\n"
    return d


def tie_deck(c):
    """The tie deck: the pump deck's copy B alone through the sequencer's
    run (hipq.tie.CHECK_RUN) from the filter settled at the window's end,
    the record that tie_agreement compares the model with. No fit reads it."""
    vdd = c["vdd"]
    d = bl.frame(c, f"model bench: the ties through the sequencer's run at {c['name']}")
    d += f"vdda2 vdda2 0 {vdd:.4f}\nvddb2 vddb2 0 {vdd:.4f}\n"
    d += _pwl_pin("ben", "ben", [(0, 0), (T_BIAS_EN, 1)], vdd)
    for b, lv in ((2, (TRIM >> 2) & 1), (1, (TRIM >> 1) & 1), (0, TRIM & 1)):
        d += _pwl_pin(f"bt{b}", f"btrim{b}", [(0, lv)], vdd)
    d += _tie_copy(tie.CHECK_RUN, tie.V_START, vdd)
    d += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 1n {tie.RUN_END:.6g} 0 1n\n"
          f"wrdata {c['dir']}/tie.txt v(bvcp) v(bvcn) v(bzp) v(bzn) v(bpre0) v(bpre1)\n"
          ".endc\n.end\n")
    return d


def measure_tie_run(c):
    """Run the tie deck; its record as pre_record reads it."""
    _run(c, "tie", tie_deck(c))
    return pre_record(ms.read_wrdata(c["dir"] / "tie.txt"), c["vdd"], tie.CHECK_RUN)


def _mean(t, x, span):
    m = (t >= span[0]) & (t <= span[1])
    if m.sum() < 5:
        raise FitError(f"fewer than 5 samples in {span}")
    trap = getattr(np, "trapezoid", None) or np.trapz
    return float(trap(x[m], t[m]) / (t[m][-1] - t[m][0]))


def measure_pump(c):
    """Pump current at trim 2, hold leak, bias start, pre ties. Returns a
    dict of figures (SI)."""
    _run(c, "pump", pump_deck(c))
    w = ms.read_wrdata(c["dir"] / "pump.txt")
    t, vdd = w["time"], c["vdd"]
    # currents into vcp and vcn from the pump: the holding source's current
    # flows into its + terminal, which is the current the pump pushes out
    ip, iN = w["i(vhvcp)"], w["i(vhvcn)"]
    diff = lambda span: (_mean(t, ip, span) - _mean(t, iN, span)) / 2  # noqa: E731
    idle = diff(T_IDLE)
    up = diff(T_UP) - idle
    dn = idle - diff(T_DN)
    hold = {0.8: diff(T_HOLD_P), -0.8: diff(T_HOLD_M)}
    leak = {-0.8: diff(T_IDLE_M), 0.0: idle, 0.8: diff(T_IDLE_P)}
    ben = ms.crossings(t, w["v(ben)"], vdd / 2, "rise")
    ok = ms.crossings(t, w["v(ok)"], vdd / 2, "rise")
    if ben.size != 1 or ok.size < 1:
        raise FitError(f"bias: en rises {ben.size} times, ok {ok.size} times")
    bias_start = float(ok[0] - ben[0])
    rec = pre_record(w, vdd)
    t, vctl = rec["t"], rec["vctl"]
    steps = {}
    for k, (tc, a, b) in enumerate(rec["changes"]):
        t_next = rec["changes"][k + 1][0] if k + 1 < len(rec["changes"]) else t[-1]
        try:
            steps[(a, b)] = tie.step_figures(t, vctl, tc, t_next)
        except tie.TieError as exc:
            raise FitError(f"pre {a} to {b}: {exc}") from exc
    lo, hi = steps[("01", "11")]["final"], steps[("11", "10")]["final"]
    # the 11 to 10 step: 63 % and 90 % times, its two time constants, and
    # the single pole of the same area (the integrated error a count sees)
    t_step = rec["changes"][1][0]
    nxt = rec["changes"][2][0]
    m = (t >= t_step) & (t < nxt)
    share = (vctl[m] - lo) / (hi - lo)
    times = {}
    for x in (0.632, 0.9):
        cr = ms.crossings(t[m], share, x, "rise")
        if cr.size == 0:
            raise FitError(f"pre: vctl never reaches {100 * x:.1f} % of its step")
        times[x] = float(cr[0] - t_step)
    try:
        fast, slow, _, _ = tie.two_pole(t, vctl, t_step)
    except tie.TieError as exc:
        raise FitError(f"pre 11 to 10: {exc}") from exc
    times["fast"], times["slow"] = fast, slow
    trap = getattr(np, "trapezoid", None) or np.trapz
    tau = float(trap(1.0 - share, t[m]))
    return {"up": up, "dn": dn, "idle": idle, "leak": leak, "hold": hold,
            "bias_start": bias_start, "pre_tau": tau, "pre_times": times,
            "pre_lo": lo, "pre_hi": hi, "pre_steps": steps, "pre_record": rec}


def pre_record(w, vdd, seq=tie.SEQUENCE):
    """Copy B's record: time, vctl, C1's difference (zp - zn), and the changes
    of pre [(time, from, to)] read at the pre pins, which must match the
    sequence seq of hipq.tie."""
    need = ("time", "v(bvcp)", "v(bvcn)", "v(bzp)", "v(bzn)", "v(bpre0)", "v(bpre1)")
    missing = [k for k in need if k not in w]
    if missing:
        raise FitError("the pump record lacks " + ", ".join(missing))
    t = w["time"]
    half = vdd / 2
    got = []
    for pin in ("v(bpre1)", "v(bpre0)"):
        for edge in ("rise", "fall"):
            got += [float(x) for x in ms.crossings(t, w[pin], half, edge)]
    want = tie.changes(seq)
    if len(got) != sum(sum(1 for i in (0, 1) if a[i] != b[i]) for _, a, b in want):
        raise FitError(f"pre's pins change {len(got)} times, not as the tie sequence")
    moves = []
    for tc, a, b in want:
        near = [x for x in got if abs(x - tc) < 5e-9]
        if not near:
            raise FitError(f"pre does not change from {a} to {b} near {tc * 1e6:.3f} us")
        moves.append((max(near), a, b))
    return {"t": t, "vctl": w["v(bvcp)"] - w["v(bvcn)"],
            "vc1": w["v(bzp)"] - w["v(bzn)"], "changes": moves}


def read_pre_record(c):
    """The pump run's tie record from its waveform file in the bench's
    folder (as measure_pump read it)."""
    return pre_record(ms.read_wrdata(c["dir"] / "pump.txt"), c["vdd"])


# ---------------------------------------------------------------------------
# PFD

T_REF = 20e-9
T_FIRST = 10e-9


def pfd_deck(c, offsets, stuck_test):
    """ref every 20 ns from 10 ns; fb offset by offsets[k] in cycle k (None:
    no fb edge). arm rises at 5 ns, before the first edge, when stuck_test."""
    vdd = c["vdd"]
    ncyc = len(offsets)
    tr = 100e-12
    rp, fp = ["0 0"], ["0 0"]
    for k, off in enumerate(offsets):
        t0 = T_FIRST + k * T_REF
        rp.append(f"{t0:.6g} 0 {t0 + tr:.6g} {vdd:.4f} {t0 + T_REF / 2:.6g} {vdd:.4f} "
                  f"{t0 + T_REF / 2 + tr:.6g} 0")
        if off is not None:
            tf = t0 + off
            fp.append(f"{tf:.6g} 0 {tf + tr:.6g} {vdd:.4f} {tf + T_REF / 2:.6g} {vdd:.4f} "
                      f"{tf + T_REF / 2 + tr:.6g} 0")
    t_end = T_FIRST + ncyc * T_REF
    d = bl.frame(c, f"model fit: PFD at {c['name']}")
    d += bl.clock_driver()
    d += f"vddd vddd 0 {vdd:.4f}\nvtb vtb 0 {vdd:.4f}\n"
    # the drivers invert twice; the sources are the clocks themselves
    d += (f"vref ref_s 0 pwl({' '.join(rp)})\n"
          "xdr1 vtb 0 ref_s ref_i tb_clkdrv\nxdr2 vtb 0 ref_i ref tb_clkdrv\n"
          f"vfb fb_s 0 pwl({' '.join(fp)})\n"
          "xdf1 vtb 0 fb_s fb_i tb_clkdrv\nxdf2 vtb 0 fb_i fb tb_clkdrv\n")
    d += _pwl_pin("en", "en", [(0, 0), (2e-9, 1)], vdd)
    arm = [(0, 0)]
    if stuck_test:
        arm.append((5e-9, 1))       # armed before the first edge
    d += _pwl_pin("arm", "arm", arm, vdd)
    d += "xpfd vddd 0 ref fb en arm up upb dn dnb wide stuck hipq_pfd\n"
    # each of up, upb, dn, dnb drives a pump switch's gate pair (kit nfet and
    # pfet of 1 um); wide and stuck a logic input (a kit inverter)
    for k, node in enumerate(("up", "upb", "dn", "dnb")):
        d += (f"xln{k} ld{k} {node} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"
              f"xlp{k} ld{k} {node} vddd vddd sky130_fd_pr__pfet_01v8 l=0.15 w=1\n"
              f"cld{k} ld{k} 0 1f\n")
    for k, node in enumerate(("wide", "stuck")):
        d += (f"xin{k} li{k} {node} 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42\n"
              f"xip{k} li{k} {node} vddd vddd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84\n")
    d += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          f"tran 5p {t_end:.6g} 0 100p\n"
          "wrdata {dir}/{name}.txt v(ref) v(fb) v(up) v(dn) v(wide) v(stuck)\n"
          ".endc\n.end\n")
    return d


def _pfd_cycles(c, name, offsets, stuck_test):
    deck = pfd_deck(c, offsets, stuck_test).replace("{dir}", str(c["dir"])).replace("{name}", name)
    _run(c, name, deck)
    w = ms.read_wrdata(c["dir"] / f"{name}.txt")
    t, h = w["time"], c["vdd"] / 2
    e = {k: (ms.crossings(t, w[f"v({k})"], h, "rise"), ms.crossings(t, w[f"v({k})"], h, "fall"))
         for k in ("ref", "fb", "up", "dn", "wide", "stuck")}
    rows = []
    for k, off in enumerate(offsets):
        t0 = T_FIRST + k * T_REF
        lo, hi = t0 - 5e-9, t0 + 8e-9

        def one(name, edge):
            x = e[name][0 if edge == "rise" else 1]
            x = x[(x > lo) & (x < hi)]
            return x

        ref, fb = one("ref", "rise"), one("fb", "rise")
        upr, upf, dnr, dnf = one("up", "rise"), one("up", "fall"), one("dn", "rise"), one("dn", "fall")
        wide = float(np.interp(t0 + 12e-9, t, w["v(wide)"])) > h
        row = {"k": k, "off": off, "wide": wide, "t0": t0}
        if ref.size == 1 and fb.size == 1:
            row["d"] = float(fb[0] - ref[0])
        if upr.size == 1 and upf.size == 1 and dnr.size == 1 and dnf.size == 1:
            row["reset"] = float(min(upf[0], dnf[0]) - max(upr[0], dnr[0]))
        rows.append(row)
    return rows, e, w


WIDE_SPREAD = 50e-12     # readings of wide may overlap this much near its threshold


def _threshold(rows, sign):
    """The wide threshold on one side: between the largest |d| read low and
    the smallest read high, with every smaller |d| low and every larger high."""
    pts = sorted((abs(r["d"]), r["wide"]) for r in rows
                 if "d" in r and r["off"] is not None and r["off"] * sign > 0)
    if not pts:
        raise FitError("no PFD cycles on this side")
    highs = [d for d, wv in pts if wv]
    lows = [d for d, wv in pts if not wv]
    if not highs or not lows:
        raise FitError(f"wide does not change over |d| {pts[0][0]:.3g} to {pts[-1][0]:.3g} s")
    lo, hi = max(lows), min(highs)
    if lo > hi:
        # readings that overlap near the threshold (the flag depends on the
        # cycle before): the threshold lies in the overlap, which is its
        # uncertainty; a wide overlap is no threshold at all
        if lo - hi > WIDE_SPREAD:
            raise FitError(f"wide is not monotonic in the offset: low at {lo:.4g} s, "
                           f"high at {hi:.4g} s")
        log(f"pfd: wide reads both ways between {hi * 1e12:.0f} and {lo * 1e12:.0f} ps")
        return hi, lo
    return lo, hi


def measure_pfd(c):
    """Reset pulse, wide threshold and stuck threshold (s)."""
    # |fb - ref| from 20 to 770 ps: the first cut's wide fires near 180 ps
    # of offset at tt and under 150 ps at ff_cold
    grid = [round(0.02e-9 + 0.05e-9 * i, 13) for i in range(16)]
    offsets = [0.0, 0.0]
    for g in grid:
        offsets += [g, -g]
    rows, _, _ = _pfd_cycles(c, "pfd1", offsets, False)
    resets = [r["reset"] for r in rows[:2] if "reset" in r]
    if len(resets) != 2:
        raise FitError("PFD: no reset pulse at zero offset")
    side = {}
    fine = [0.0]
    for sign in (1, -1):
        lo, hi = _threshold(rows, sign)
        side[sign] = (lo, hi)
        mid = 0.5 * (lo + hi)
        fine += [sign * round(mid + 0.01e-9 * j, 13) for j in range(-4, 5) if mid + 0.01e-9 * j > 0]
    rows2, _, _ = _pfd_cycles(c, "pfd2", fine, False)
    th = {}
    for sign in (1, -1):
        lo, hi = _threshold(rows + rows2, sign)
        th[sign] = 0.5 * (lo + hi)
        log(f"pfd: wide with fb {'late' if sign > 0 else 'early'} between "
            f"{lo * 1e12:.0f} and {hi * 1e12:.0f} ps")
    # stuck in a run of its own: arm high from the start, one cycle in
    # step, then no fb edge
    rows3, e, _ = _pfd_cycles(c, "pfd3", [0.0, None], True)
    last = rows3[-1]
    st = e["stuck"][0]
    if st.size and st[0] < last["t0"]:
        raise FitError(f"PFD: stuck rose at {st[0] * 1e9:.3f} ns, before the cycle "
                       "with no fb edge")
    upr = e["up"][0]
    upr = upr[upr > last["t0"] - 1e-9]
    if upr.size < 1 or st.size < 1:
        raise FitError("PFD: stuck did not rise with fb missing")
    stuck = float(st[0] - upr[0])
    return {"reset": float(np.mean(resets)), "wide": 0.5 * (th[1] + th[-1]),
            "wide_late": th[1], "wide_early": th[-1], "stuck": stuck}


# ---------------------------------------------------------------------------
# Divider


def measure_div(c, band, vctl, n=16):
    """hipq_div at N = 16 clocked through qbuf's cdiv by the ring at band and
    vctl: (clock edge to fb edge in s, the ring's frequency at ck0 in Hz,
    the clock period in s)."""
    if n != 16:
        raise FitError("the divider deck runs at N = 16")
    vdd = c["vdd"]
    d = ring_circuit(c, f"model fit: divider at {c['name']}", divider=True)
    d = d.replace(".save v(ck0)\n", "")
    for b in range(5):
        d = d.replace(f"vband{b} band[{b}]_s 0 dc 0",
                      f"vband{b} band[{b}]_s 0 dc {vdd if (band >> b) & 1 else 0.0:.4f}")
    d = d.replace(f"vvcp vcp_s 0 dc {vdd / 2:.4f}", f"vvcp vcp_s 0 dc {vdd / 2 + vctl / 2:.4f}")
    d = d.replace(f"vvcn vcn_s 0 dc {vdd / 2:.4f}", f"vvcn vcn_s 0 dc {vdd / 2 - vctl / 2:.4f}")
    f_est = 800e6
    tstop = 3e-9 + (2.6 * n + 4) / f_est * 1.2
    tmax = 1 / (STEPS * 1.3 * f_est)
    d += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          f"tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}\n"
          f"wrdata {c['dir']}/div.txt v(ck0) v(cdiv) v(fb)\n.endc\n.end\n")
    _run(c, "div", d)
    w = ms.read_wrdata(c["dir"] / "div.txt")
    t, h = w["time"], vdd / 2
    ck = ms.crossings(t, w["v(cdiv)"], h, "rise")
    fb = ms.crossings(t, w["v(fb)"], h, "rise")
    f_ring = ms.frequency(t, w["v(ck0)"], h, t_start=10e-9, min_cycles=8)
    fb = fb[fb > 4e-9]
    if fb.size < 2:
        raise FitError(f"divider: {fb.size} fb edges after its release")
    per = float(np.median(np.diff(ck)))
    delays = []
    for x in fb:
        before = ck[ck <= x]
        if before.size == 0:
            raise FitError("divider: an fb edge before any clock edge")
        delays.append(float(x - before[-1]))
    counted = [int(round(v)) for v in np.diff(fb) / per]
    if any(k != n for k in counted):
        raise FitError(f"divider: fb periods of {counted} clocks, not {n}")
    return float(np.mean(delays)), f_ring, per


def pump_entries(c, fit):
    """The filter, the pump at trim TRIM with its leak and hold leak, the
    bias's start and the pre ties, entered into `fit` as the model reads
    them. Returns the pump's measurement (measure_pump) for the log."""
    fit.r_ohm, fit.c1_f, fit.c2_f = measure_filter(c)
    p = measure_pump(c)
    fit.icp[TRIM] = (p["up"], p["dn"])
    fit.leak = p["leak"]
    fit.hold_leak = max(p["hold"].values(), key=abs)
    fit.bias_start_s = p["bias_start"]
    fit.pre_tau_s = p["pre_tau"]
    fit.pre_v = 0.5 * (p["pre_hi"] - p["pre_lo"])
    rec = p["pre_record"]
    try:
        q = tie.fit_ties(rec["t"], rec["vctl"], rec["vc1"], fit.r_ohm, fit.c1_f, fit.c2_f,
                         fit.pre_v, rec["changes"])
    except tie.TieError as exc:
        raise FitError(f"pre ties: {exc}") from exc
    fit.pre_r_ohm, fit.pre_rz_ohm, fit.pre_rl_ohm = q["rt"], q["rz"], q["rl"]
    p["pre_fit"] = q
    log(f"pre ties fitted: R_t {q['rt'] / 1e3:.3f} kOhm at the outputs, R_z "
        f"{q['rz'] / 1e3:.3f} kOhm at C1, R_l {q['rl'] / 1e3:.3f} kOhm at the 10 and 11 "
        f"taps; time constants {q['taus_mid'][0] * 1e9:.1f} and "
        f"{q['taus_mid'][1] * 1e9:.1f} ns under 01, {q['taus_outer'][0] * 1e9:.1f} and "
        f"{q['taus_outer'][1] * 1e9:.1f} ns under 10 and 11; misfit "
        f"{q['misfit_max'] * 1e3:.2f} mV at most, {q['misfit_rms'] * 1e3:.2f} mV rms")
    for (a, b), st in p["pre_steps"].items():
        log(f"pre {a} to {b}: vctl {st['from']:+.4f} to {st['final']:+.4f} V; within 1 % in "
            f"{st['t1pct'] * 1e9:.0f} ns, 0.1 % in {st['t01pct'] * 1e9:.0f} ns; "
            f"{st['err016'] * 1e3:+.3f} mV off at 0.16 us, {st['err064'] * 1e3:+.4f} mV at 0.64 us")
    return p


def pfd_entries(c, fit):
    """The PFD's reset pulse, wide threshold and stuck time, entered into
    `fit`. Returns the measurement (measure_pfd) for the log."""
    q = measure_pfd(c)
    fit.pfd_reset_s, fit.pfd_wide_s, fit.pfd_stuck_s = q["reset"], q["wide"], q["stuck"]
    return q
