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
$SIGNOFF_HEADER. A sample is one ngspice process in pipe mode
(hipq.spice.Session): it reads the circuit once (quad.sp in the run's
folder), so the whole sample draws one mismatch, and then runs one
transient after another, band levels and control voltage set by alter,
each sent once the bench has read the last one's result; everything
ngspice prints goes to quad.log. Four steps, one after another:

  survey   bands SURVEY_BANDS at vctl = 0, one block of two runs (the pair
           that brackets TARGET at tt on the drawn ring in all 30 of the
           row's samples); they count as band runs, and where they do not
           bracket TARGET the geometric line through them gives the first
           band to try. A search run needs MIN_CYCLES + 1 rising edges in
           its SEARCH_WINDOW (about 350 MHz); a slower band reads as no
           oscillation, which stops the bench in the survey (exit 1).
  bands    from that band, its neighbour towards TARGET, until the band
           nearest TARGET (log scale) at vctl = 0 is bracketed; none at tt,
           where the survey brackets it.
  tune     that band, the control stepped (the design gain GAIN for the
           first step, then the secant through the band's last two runs,
           hipq.quadmath.tune_next): a run within AIM of TARGET is measured
           at its own control; one within NEAR, with two runs on the band,
           gives the measurement's control by the secant, with no run to
           check it (the measurement's frequency does). At most TUNE_RUNS
           runs.
  measure  the same band and control, settled for SETTLE, then
           MEAS_CYCLES cycles at 1/STEPS_MEAS of a period at most a step;
           edges refined on cubics through four samples
           (hipq.measure.crossings_cubic); the frequency from ck0 and the
           four phase spacings, averaged over the cycles (hipq.quadmath).
           Its frequency must lie within TOL of TARGET; one outside joins
           the tuning's points and the secant's control is measured again,
           MEAS_TRIES runs in all, after which the bench fails.

A loop would lock at 800 MHz exactly; the residual allowed here is TOL
(0.5 %). The tuning's first run lands within 0.06 to 0.25 % at tt, and the
secant from there within about 0.02 % (the measurement run reads 800.02 to
800.12 MHz); over a few tenths of a percent the phase spacings, as shares
of the period, do not move by a measurable amount. hipq_ring's notes
(Quadrature, The quad bench) give the checks of the step, the cycles, the
settling and the interpolation.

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
The steps' frequencies and times, and ngspice's CPU time, go to stderr.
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
TOL = 0.005                  # measurement run within 0.5 % of TARGET, or it is tuned again
MEAS_TRIES = 2               # measurement runs at most; then the bench fails
AIM = 0.001                  # a tuning run within 0.1 % is measured as it stands
NEAR = 0.005                 # within 0.5 %, the secant through the band's last two runs is measured
GAIN = 0.10                  # the design's Kvco/f per volt (integration notes, Loop values)
VWIN = 0.8                   # the control window, |vctl| <= 0.8 V
SURVEY_BANDS = (27, 28)      # the pair that brackets TARGET at tt (drawn ring, 30 samples)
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
SETTLE = 14e-9               # as the search runs (the off bands' switch nodes)
MEAS_CYCLES = 12
STEPS_MEAS = 100             # steps a period at most (50 moved the figure by 0.03 deg)
MIN_MEAS_CYCLES = 8          # whole cycles of all four phases needed
SE_MAX = 0.02                # degrees: the averaging's own error must stay well under 0.1

# The session's settings, before the first run.
SETUP = ["set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
         "option noinit"]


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


def run_lines(c, tag, band, vctl, t_start, t_stop, step):
    """The commands of one run: band and control by alter, a transient of
    steps of at most step, the four phases at the loads and the ring's four
    outputs from t_start on to TAG.txt, and the vectors freed."""
    return settings(band, vctl, c["vdd"]) + [
        f"tran {step:.4g} {t_stop:.6g} {t_start:.6g} {step:.4g}",
        f"wrdata {c['dir']}/{tag}.txt " + " ".join(f"v({p})" for p in SAVED),
        "destroy all"]


def session(c):
    """The sample's one ngspice process: the circuit in quad.sp (read once,
    so its mismatch is drawn once), everything ngspice prints in quad.log."""
    path = c["dir"] / "quad.sp"
    path.write_text(circuit(c) + ".end\n")
    s = spice.Session(path, c["dir"] / "quad.log")
    try:
        s.send(SETUP)
    except spice.SpiceError:
        s.kill()
        raise
    return s


def edges(c, tag, nodes=bl.PHASES, interpolate=ms.crossings):
    """Rising edges of the nodes at vdd/2 from TAG.txt, in the order given
    (by default the four phases at the lane loads), interpolated between
    samples by ms.crossings (a straight line) or ms.crossings_cubic."""
    w = ms.read_wrdata(c["dir"] / f"{tag}.txt")
    missing = [n for n in nodes if f"v({n})" not in w]
    if missing:
        raise ms.MeasureError(f"{tag}.txt has no column for {', '.join(missing)}")
    return [interpolate(w["time"], w[f"v({n})"], c["vdd"] / 2, "rise") for n in nodes]


def search_runs(c, sim, name, points):
    """Runs the search points [(band, vctl)] in the session, one block;
    returns their ck0 frequencies (None where the ring does not
    oscillate)."""
    t_stop = SEARCH_SETTLE + SEARCH_WINDOW
    runs = [(f"{name}_{i}", b, v) for i, (b, v) in enumerate(points)]
    t0 = time.time()
    sim.send([ln for tag, b, v in runs
              for ln in run_lines(c, tag, b, v, SEARCH_SETTLE, t_stop, T_STEP_SEARCH)])
    out = []
    for (tag, b, v) in runs:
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
    t0 = time.time()
    with session(c) as sim:
        log(f"circuit read: {time.time() - t0:.1f} s")
        figures = sample(c, sim)
    cpu = os.times()
    log(f"total {time.time() - t_all:.1f} s; ngspice {cpu.children_user + cpu.children_system:.1f} s CPU")
    for name, value in figures:
        print(f"{name} = {value}")


def sample(c, sim):
    """The steps of one sample in the session; returns the figures as
    (name, text) pairs."""
    # survey: two bands at vctl = 0; they count as band runs, and the
    # geometric line through them gives the first band to try
    survey = search_runs(c, sim, "quad_survey", [(b, 0.0) for b in SURVEY_BANDS])
    if None in survey:
        raise bl.BenchError(f"survey: bands {SURVEY_BANDS} at vctl = 0 give "
                            + ", ".join(f"{f} Hz" for f in survey))
    at_zero = dict(zip(SURVEY_BANDS, survey))
    band = qm.band_estimate(*survey, *SURVEY_BANDS, TARGET)
    log(f"survey: band estimate {band}")

    # bands: at vctl = 0 until the nearest band is bracketed
    if band in at_zero:
        band = qm.next_band(at_zero, TARGET)
    for i in range(BAND_RUNS):
        if band is None:
            break
        (f,) = search_runs(c, sim, f"quad_band{i}", [(band, 0.0)])
        at_zero[band] = f
        if f is None:
            raise bl.BenchError(f"band {band} does not oscillate at vctl = 0")
        band = qm.next_band(at_zero, TARGET)
    if band is not None:
        raise bl.BenchError(f"no band bracketed in {BAND_RUNS} runs: {at_zero}")
    band = qm.nearest_band(at_zero, TARGET)
    log(f"band {band}: {at_zero[band] / 1e6:.2f} MHz at vctl = 0")

    # tune: the control, by the design gain and then secant steps; the
    # measurement takes the secant's point itself once a run is within NEAR
    points = [(0.0, at_zero[band])]
    for i in range(TUNE_RUNS + 1):
        step, v = qm.tune_next(points, TARGET, GAIN, -VWIN, VWIN, AIM, NEAR)
        if step != "run":
            break
        if i == TUNE_RUNS:
            step, v = "out of runs", min(points, key=lambda p: abs(math.log(p[1] / TARGET)))[0]
            break
        (f,) = search_runs(c, sim, f"quad_tune{i}", [(band, v)])
        if f is None:
            raise bl.BenchError(f"band {band} does not oscillate at vctl = {v:+.4f} V")
        points.append((v, f))
    vctl = round(v, 5)
    log(f"tune: {step} at vctl {vctl:+.5f} V after {len(points) - 1} runs")

    # measure: the quadrature at the band and control found; a measurement
    # outside TOL joins the tuning's points and the secant's control is
    # measured once more (MEAS_TRIES in all), so a secant that missed costs
    # one run, not the sample
    for attempt in range(MEAS_TRIES):
        f_est = max(TARGET, min(points, key=lambda p: abs(p[0] - vctl))[1])
        step = 1.0 / (STEPS_MEAS * f_est)
        t_stop = SETTLE + MEAS_CYCLES / f_est
        t0 = time.time()
        tag = "quad_meas" if attempt == 0 else f"quad_meas{attempt}"
        sim.send(run_lines(c, tag, band, vctl, SETTLE, t_stop, step))
        e = edges(c, tag, interpolate=ms.crossings_cubic)
        f = ms.edge_frequency(e[0], SETTLE, t_stop, MIN_MEAS_CYCLES)
        log(f"{tag}: band {band}, vctl {vctl:+.5f} V, {f / 1e6:.3f} MHz, "
            f"{len(e[0]) - 1} cycles, {time.time() - t0:.1f} s")
        if abs(f / TARGET - 1) <= TOL:
            break
        points.append((vctl, f))
        vctl = round(qm.secant(points, TARGET, GAIN, -VWIN, VWIN), 5)
        log(f"{tag}: more than {100 * TOL:.1f} % from {TARGET / 1e6:.0f} MHz; "
            f"the secant gives vctl {vctl:+.5f} V")
    else:
        raise bl.BenchError(f"measurement run at {f / 1e6:.3f} MHz, more than "
                            f"{100 * TOL:.1f} % from {TARGET / 1e6:.0f} MHz "
                            f"after {MEAS_TRIES} measurements")
    signed, err, se = qm.quad_errors(*e, min_cycles=MIN_MEAS_CYCLES)
    # the same spacings at the ring's outputs, and what qbuf adds to them
    r_signed, r_err, _ = qm.quad_errors(
        *edges(c, tag, RING_PHASES, ms.crossings_cubic), min_cycles=MIN_MEAS_CYCLES)
    q_err = float(max(abs(signed - r_signed)))
    log("spacings - 90 (deg): " + " ".join(f"{x:+.3f}" for x in signed)
        + f"; standard error {se:.4f} deg")
    log("at the ring's outputs (ip, qp, in, qn): " + " ".join(f"{x:+.3f}" for x in r_signed))
    if se > SE_MAX:
        raise bl.BenchError(f"standard error {se:.4f} deg of a spacing's mean exceeds "
                            f"{SE_MAX} deg: too few cycles or an unsettled ring")

    figures = [("err_deg", f"{err:.4f}")]
    figures += [(f"quad_sp{k}_deg", f"{x:.4f}") for k, x in enumerate(signed, 1)]
    figures += [("quad_f_mhz", f"{f / 1e6:.3f}"), ("quad_band", f"{band}"),
                ("quad_vctl_v", f"{vctl:.5f}"), ("quad_se_deg", f"{se:.5f}"),
                ("quad_ring_err_deg", f"{r_err:.4f}"), ("quad_qbuf_err_deg", f"{q_err:.4f}")]
    return figures


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ms.MeasureError, spice.SpiceError) as exc:
        log(f"quad bench failed: {exc}")
        sys.exit(1)
