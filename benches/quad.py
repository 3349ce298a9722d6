#!/usr/bin/env python3
"""Quad bench: the quadrature error of the four phases at the lane loads,
with the ring at 800 MHz, one mismatch sample a run.

A signoff command bench. The circuit is the ring as the loop runs it:
hipq_ring, its inner wire estimates while it is a schematic
(benchlib.ring_wires) and 20 fF of wire from each output to hipq_qbuf
(benchlib.ring_out_wires), hipq_qbuf, the divider's clock input (a kit
inverter) on cdiv, and the lane loads on every phase (20 fF of wire, then
4 x 200 fF kit MIM). vcp and vcn come from dc sources through 0.14 kOhm of
kit poly onto 2 pF of kit MIM each (the pump and filter's capacitance), the
band bits through 1 kOhm of kit poly with 5 fF of wire, as the ring bench
drives them; the window sits on the supply's midpoint (the pump's CMFB
holds vdda/2): vcp = vdd/2 + vctl/2, vcn = vdd/2 - vctl/2. Every run starts
the ring from a differential state (benchlib.ring_kick).

signoff runs it once a sample, mismatch on, with the sample's seed in
$SIGNOFF_HEADER. Every ngspice process of a sample reads the same circuit
text (only the .control lines differ: band levels, control voltage and
transient), so every process draws the same mismatch. Three steps, one
ngspice process each (the last two repeated as needed), one after another:

  survey   bands SURVEY_BANDS at vctl = 0, short and coarse: the geometric
           line through them estimates the band nearest TARGET. A search
           run needs MIN_CYCLES + 1 rising edges in its SEARCH_WINDOW
           (about 350 MHz); a slower band reads as no oscillation, which
           stops the bench in the survey (exit 1).
  bands    that band at vctl = 0, then its neighbour towards TARGET, until
           the band nearest TARGET (log scale) at vctl = 0 is bracketed.
  tune     that band, the control stepped (benchlib's design gain GAIN
           for the first step, then the secant through the last two runs)
           until the ring runs within AIM of TARGET, at most TUNE_RUNS runs.
  measure  the same band and control, settled for SETTLE, then
           MEAS_CYCLES cycles at 1/STEPS_MEAS of a period at most a step:
           the frequency from ck0 and the four phase spacings, averaged
           over the cycles (hipq.quadmath). Its frequency must lie within
           TOL of TARGET, or the bench fails.

A loop would lock at 800 MHz exactly; the residual allowed here is TOL
(0.5 %), and the tuning aims at AIM (0.1 %). Over a few tenths of a percent
the phase spacings, as shares of the period, do not move by a measurable
amount (docs/ring.md, Quadrature, gives the check).

Figures:
  err_deg        largest deviation from 90 degrees of the four spacings'
                 means (ck0 -> ck90 -> ck180 -> ck270 -> ck0, rising edges
                 at vdd/2 at the lane loads)
  quad_sp1_deg ... quad_sp4_deg   the four spacings' deviations, signed
                 (positive: wider than a quarter period), in that order
  quad_f_mhz     the measured frequency of the measurement run
  quad_band      the band used
  quad_vctl_v    the control voltage used
  quad_se_deg    the largest standard error of a spacing's mean over the
                 cycles (the averaging's own error); above SE_MAX the bench
                 fails
  quad_ring_err_deg  the same figure at the ring's outputs ip -> qp -> in
                 -> qn (the first buffers' outputs, qbuf's inputs), rising
                 edges at vdd/2: the ring's and first buffers' share
  quad_qbuf_err_deg  the largest change that qbuf and the loads make to a
                 spacing, |spacing at the loads - spacing at the ring's
                 outputs|
The steps' frequencies go to stderr.
"""
import math
import os
import sys
import time
from pathlib import Path

# signoff runs this file as a script from the project's root: find hipq there
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from hipq import benchlib as bl  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import quadmath as qm  # noqa: E402
from hipq import spice  # noqa: E402

TARGET = 800e6
TOL = 0.005                  # measurement run within 0.5 % of TARGET, or the bench fails
AIM = 0.001                  # the tuning stops within 0.1 %
GAIN = 0.10                  # the design's Kvco/f per volt (integration notes, Loop values)
VWIN = 0.8                   # the control window, |vctl| <= 0.8 V
SURVEY_BANDS = (15, 31)
TUNE_RUNS = 4                # tuning runs at most
BAND_RUNS = 6                # band runs at most, after the survey

# Search runs (survey, bands, tune): steps of at most T_STEP_SEARCH; the
# ring settles for SEARCH_SETTLE, then its frequency is measured from ck0's
# rising edges over SEARCH_WINDOW (at least MIN_CYCLES cycles).
T_STEP_SEARCH = 20e-12
SEARCH_SETTLE = 14e-9        # the off bands' switch nodes settle (about 6 ns time constant)
SEARCH_WINDOW = 10e-9
MIN_CYCLES = 3

# The measurement run.
SETTLE = 20e-9
MEAS_CYCLES = 40
STEPS_MEAS = 200             # steps a period at most
MIN_MEAS_CYCLES = 32         # whole cycles of all four phases needed
SE_MAX = 0.02                # degrees: the averaging's own error must stay well under 0.1


# The ring's outputs in the order of the phases they drive: ck0 follows ip,
# ck90 qp, ck180 in, ck270 qn (hipq_qbuf: four inversions a phase).
RING_PHASES = ("ip", "qp", "in", "qn")
SAVED = bl.PHASES + RING_PHASES


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def circuit(c):
    """The circuit text that every process of a sample reads unchanged."""
    vdd = c["vdd"]
    d = bl.frame(c, f"quad bench at {c['name']}")
    d += f"vdd vdda 0 {vdd:.4f}\n"
    # control and band pins as the ring bench drives them: dc, set by alter
    d += ring.control_pins(vdd, "cm")
    d += ring.band_pins(vdd, False)
    d += bl.ring_loaded(c["netlist"])
    d += bl.ring_kick("xring", vdd)
    d += ".save " + " ".join(f"v({p})" for p in SAVED) + "\n"
    return d


def settings(band, vctl, vdd):
    """alter lines for a band code and a control voltage."""
    if abs(vctl) > VWIN + 1e-9:
        raise bl.BenchError(f"vctl {vctl:+.4f} V lies outside the window")
    out = [f"alter vband{b} dc={vdd if (band >> b) & 1 else 0.0:.4f}" for b in range(5)]
    out += [f"alter vvcp dc={vdd / 2 + vctl / 2:.5f}", f"alter vvcn dc={vdd / 2 - vctl / 2:.5f}"]
    return out


def deck(c, runs):
    """One process: the circuit, then one transient a run. runs: a list of
    (tag, band, vctl, t_start, t_stop, t_step); each run writes the four
    phases at the loads and the ring's four outputs from t_start on to
    TAG.txt."""
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option noinit"]
    for tag, band, vctl, t1, t2, step in runs:
        lines += settings(band, vctl, c["vdd"])
        lines += [f"tran {step:.4g} {t2:.6g} {t1:.6g} {step:.4g}",
                  f"wrdata {c['dir']}/{tag}.txt " + " ".join(f"v({p})" for p in SAVED),
                  "destroy all"]
    return circuit(c) + ".control\n" + "\n".join(lines + ["quit"]) + "\n.endc\n.end\n"


def edges(c, tag, nodes=bl.PHASES):
    """Rising edges of the nodes at vdd/2 from TAG.txt, in the order given
    (by default the four phases at the lane loads)."""
    w = ms.read_wrdata(c["dir"] / f"{tag}.txt")
    missing = [n for n in nodes if f"v({n})" not in w]
    if missing:
        raise ms.MeasureError(f"{tag}.txt has no column for {', '.join(missing)}")
    return [ms.crossings(w["time"], w[f"v({n})"], c["vdd"] / 2, "rise") for n in nodes]


def search_runs(c, name, points):
    """Runs the search points [(band, vctl)] in one process; returns their
    ck0 frequencies (None where the ring does not oscillate)."""
    t_stop = SEARCH_SETTLE + SEARCH_WINDOW
    runs = [(f"{name}_{i}", b, v, SEARCH_SETTLE, t_stop, T_STEP_SEARCH)
            for i, (b, v) in enumerate(points)]
    path = c["dir"] / f"{name}.sp"
    path.write_text(deck(c, runs))
    t0 = time.time()
    spice.run(path, c["dir"] / f"{name}.log")
    out = []
    for (tag, b, v, *_rest) in runs:
        e0 = edges(c, tag)[0]
        if e0.size < MIN_CYCLES + 1:
            f = None
        else:
            f = ms.edge_frequency(e0, SEARCH_SETTLE, t_stop, MIN_CYCLES)
        out.append(f)
        log(f"{name}: band {b:2d}, vctl {v:+.4f} V: "
            + ("no oscillation" if f is None else f"{f / 1e6:.2f} MHz"))
    log(f"{name}: {time.time() - t0:.1f} s")
    return out


def main():
    t_all = time.time()
    c = bl.corner()
    vdd = c["vdd"]
    log(f"quad bench at {c['name']}: {vdd} V, {c['temp']} C, seed "
        f"{os.environ.get('SIGNOFF_SEED', '(none)')}")

    # survey: the geometric line through two bands at vctl = 0
    f_lo, f_hi = search_runs(c, "quad_survey", [(b, 0.0) for b in SURVEY_BANDS])
    if f_lo is None or f_hi is None:
        raise bl.BenchError(f"survey: bands {SURVEY_BANDS} at vctl = 0 give {f_lo}, {f_hi} Hz")
    band = qm.band_estimate(f_lo, f_hi, *SURVEY_BANDS, TARGET)
    log(f"survey: band estimate {band}")

    # bands: at vctl = 0 until the nearest band is bracketed
    at_zero = {}
    for i in range(BAND_RUNS):
        (f,) = search_runs(c, f"quad_band{i}", [(band, 0.0)])
        at_zero[band] = f
        if f is None:
            raise bl.BenchError(f"band {band} does not oscillate at vctl = 0")
        band = qm.next_band(at_zero, TARGET)
        if band is None:
            break
    else:
        raise bl.BenchError(f"no band bracketed in {BAND_RUNS} runs: {at_zero}")
    band = qm.nearest_band(at_zero, TARGET)
    log(f"band {band}: {at_zero[band] / 1e6:.2f} MHz at vctl = 0")

    # tune: the control, by the design gain and then secant steps
    points = [(0.0, at_zero[band])]
    for i in range(TUNE_RUNS):
        if abs(points[-1][1] / TARGET - 1) <= AIM:
            break
        v = qm.secant(points, TARGET, GAIN, -VWIN, VWIN)
        if any(abs(v - p[0]) < 1e-6 for p in points):
            break                      # clipped at the window's end
        (f,) = search_runs(c, f"quad_tune{i}", [(band, v)])
        if f is None:
            raise bl.BenchError(f"band {band} does not oscillate at vctl = {v:+.4f} V")
        points.append((v, f))
    vctl = min(points, key=lambda p: abs(math.log(p[1] / TARGET)))[0]
    vctl = round(vctl, 5)

    # measure: the quadrature at the band and control found
    f_est = min(points, key=lambda p: abs(p[0] - vctl))[1]
    step = 1.0 / (STEPS_MEAS * f_est)
    t_stop = SETTLE + MEAS_CYCLES / f_est
    path = c["dir"] / "quad_meas.sp"
    path.write_text(deck(c, [("quad_meas", band, vctl, SETTLE, t_stop, step)]))
    t0 = time.time()
    spice.run(path, c["dir"] / "quad_meas.log")
    e = edges(c, "quad_meas")
    f = ms.edge_frequency(e[0], SETTLE, t_stop, MIN_MEAS_CYCLES)
    signed, err, se = qm.quad_errors(*e, min_cycles=MIN_MEAS_CYCLES)
    # the same spacings at the ring's outputs, and what qbuf adds to them
    r_signed, r_err, _ = qm.quad_errors(*edges(c, "quad_meas", RING_PHASES),
                                        min_cycles=MIN_MEAS_CYCLES)
    q_err = float(max(abs(signed - r_signed)))
    log(f"quad_meas: band {band}, vctl {vctl:+.5f} V, {f / 1e6:.3f} MHz, "
        f"{len(e[0]) - 1} cycles, {time.time() - t0:.1f} s")
    log("spacings - 90 (deg): " + " ".join(f"{x:+.3f}" for x in signed)
        + f"; standard error {se:.4f} deg")
    log("at the ring's outputs (ip, qp, in, qn): " + " ".join(f"{x:+.3f}" for x in r_signed))
    if abs(f / TARGET - 1) > TOL:
        raise bl.BenchError(f"measurement run at {f / 1e6:.3f} MHz, more than "
                            f"{100 * TOL:.1f} % from {TARGET / 1e6:.0f} MHz")
    if se > SE_MAX:
        raise bl.BenchError(f"standard error {se:.4f} deg of a spacing's mean exceeds "
                            f"{SE_MAX} deg: too few cycles or an unsettled ring")
    log(f"total {time.time() - t_all:.1f} s")

    print(f"err_deg = {err:.4f}")
    for k, x in enumerate(signed, 1):
        print(f"quad_sp{k}_deg = {x:.4f}")
    print(f"quad_f_mhz = {f / 1e6:.3f}")
    print(f"quad_band = {band}")
    print(f"quad_vctl_v = {vctl:.5f}")
    print(f"quad_se_deg = {se:.5f}")
    print(f"quad_ring_err_deg = {r_err:.4f}")
    print(f"quad_qbuf_err_deg = {q_err:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError) as exc:
        log(f"quad bench failed: {exc}")
        sys.exit(1)
