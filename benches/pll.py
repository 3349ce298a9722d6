#!/usr/bin/env python3
"""HIPQ's model and loop benches: one script, three signoff command benches.

    python3 benches/pll.py model
    python3 benches/pll.py loop
    python3 benches/pll.py loop-full

Each measures the blocks at signoff's corner through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (hipq.fit: ring bands, pump and leak, bias start, pre ties,
filter, PFD, divider; schematic), write the model's fit file in $SIGNOFF_DIR
(HIPQ integration notes, "The model's fit file"), and compile the
SystemVerilog model with the real logic once (Icarus).

model  The ring at every band that calibration can reach for N = 10 to 16
       (the search's path at vctl = 0 and the check's points decide which
       bands it can choose; their neighbours too) at the window's points.
       Then the model around the logic:
         coldstart_us   worst over N = 10 to 16 (case coldstart)
         relock_us      worst over N = 10 and 16 and 16 return phases spread
                        over one reference period (case relock)
         bw_min_mhz, bw_max_mhz, peaking_db
                        the linear loop (hipq.loopgain) for every N and every
                        band calibration can choose for it: the fitted Icp
                        (mean of up and dn), R, C1, C2, the band's local Kvco
                        at its lock point, N
         logic_failures the corner case's failures, every FAIL line and
                        assertion failure of the other cases, and one for
                        each N from 10 to 16 whose calibration can end in
                        CAL_FAIL at some window phase (hipq.loopgain's
                        mirror of the check: some sequence of counts)
         icp_ua         the fitted up current a side at trim 2
         tie_count_err  the model's preset ties against transistors that
                        the fit never read (tie_agreement): the sequencer's
                        run of the ties, the largest difference, in counts,
                        of what a search step's window from the close's wait
                        and the check's 64-cycle window read after each
                        change of pre
         first_pulse_ns_min, first_pulse_ns_max
                        the relock cases' first pump pulse after the
                        restart, least and greatest over N and phases
loop   The specification's split loop. Block runs for N = 16 alone (the
       ring along calibration's path and at the chosen band's window
       points, the pump, filter, PFD and bias, the divider at the lock
       point, whose run gives the transistor ring's start frequency), then
       two runs (hipq.split):
       settling run   transistor bias, PFD, pump and filter; a behavioural
                      ring and divider on this corner's fit; from the
                      calibrated band and the fitted vctl for 800 MHz with a
                      1 ns phase error and the measured start frequency:
         lock_err_ps     the ring's rising edges, last 20 reference cycles
         agree_err_pct   the model's step case from the same phase and
                         frequency error against this run's fb - ref at
                         the PFD, as a share of the step
         start_ferr_pct  the transistor ring at the preset against 800 MHz
       open start     the same whole deck open (en low) to its pause at
                      45 ns, from the settling run's end: ck0's frequency
                      f_open from 16 ns (over whole fb periods of starts)
                      and the mean vctl there give the correction dv =
                      (800 MHz - f_open) / Kvco, Kvco the band table's
                      slope at that vctl; dv goes to vcp, vcn and both C1
                      nodes differentially
       ten cycles     the whole hipq_analog deck on transistors, started
                      from the corrected preset with fb kicked late by
                      HIPQ_KICK_PS (environment; default +35, a negative
                      kick puts fb early) against the settling run's lock:
         count_errors    fb periods whose count of ck0 cycles is not 16
         sign_errors     of four checks, those that fail: the first cycle's
                         filter charge and C1 move without the kick's sign
                         (two); ck0's frequency over the last 4 of the ten
                         cycles against the open cycles before the first
                         pair moved by less than 20 ppm in the kick's
                         direction; fb - ref after ten cycles against the
                         lock not 5 ps closer to it than the kick
         ref_spur_dbc    over the ten cycles, the edges' slow phase trend
                         removed first
         power_mw        over the ten cycles
         fit_ferr_pct    |fitted ring at the run's mean vctl / ck0's
                         frequency - 1| over the ten cycles
loop-full  The whole transistor loop (make loop-full, outside CI): the same
       block runs as the model bench's for N = 16, then hipq.tloop from the
       calibrated band with a 1 ns phase error, and the model's step case:
         lock_err_ps, ref_spur_dbc, power_mw, start_ferr_pct, fit_ferr_pct,
         agree_err_pct   as the loop bench's, from the one transistor run
Each figure is printed once as `name = number`; the fit and each case's
figure go to stderr. Any failed simulation, missing tool or figure, or
garbled output ends the bench with exit 1.
"""
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq import benchlib as bl  # noqa: E402
from hipq import fit as ft  # noqa: E402
from hipq import loopgain as lg  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import modelrun as mr  # noqa: E402
from hipq import spice  # noqa: E402
from hipq import tie  # noqa: E402

NS = range(10, 17)
RELOCK_NS = (10, 16)
RELOCK_PHASES = 16
F_REF = lg.F_REF
PHASE_ERR = 1e-9
# the loop's nominal 2 I R Kvco / N (HIPQ integration notes, "Loop values"):
# 28.6 uA, 29.5 kOhm, 80 MHz/V, N = 16
NOMINAL_GAIN = 2 * 28.6e-6 * 29.5e3 * 80e6 / 16
# The schedule's first guess for code 16 at vctl = 0 (Hz); every later point
# is estimated from measured ones. The process only sets the guess (any
# process runs).
GUESS16 = {"ss": 450e6, "ff": 820e6}
T0 = time.monotonic()
KICK_RANGE = (20e-12, 200e-12)   # a kick's magnitude: above the sign's least, within a ring period


def kick():
    """The ten-cycle run's kick (s) from HIPQ_KICK_PS, default +35 ps."""
    from hipq import split
    text = os.environ.get("HIPQ_KICK_PS")
    if text is None:
        return split.OFFSET
    try:
        value = float(text) * 1e-12
    except ValueError:
        raise bl.BenchError(f"HIPQ_KICK_PS={text!r} is not a number") from None
    if not (math.isfinite(value) and KICK_RANGE[0] <= abs(value) <= KICK_RANGE[1]):
        raise bl.BenchError(f"HIPQ_KICK_PS={text!r}: the kick's magnitude must lie in "
                            f"{KICK_RANGE[0] * 1e12:.0f} to {KICK_RANGE[1] * 1e12:.0f} ps")
    return value


def log(msg):
    print(f"[{time.monotonic() - T0:6.1f} s] {msg}", file=sys.stderr, flush=True)


def measure_blocks(c, ns, whole_bank, divider):
    """Every block the fit needs, the ring for the targets N in ns (and with
    whole_bank every other band at the points calibration reads; with
    divider the ring's runs carry the whole divider running at N = 16 on
    cdiv, else its clock input alone).
    Returns (Fit, {n: (chosen codes, can_fail)}, RingTable)."""
    import os
    fit = ft.Fit(corner=c["name"], vdd=c["vdd"])
    p = ft.pump_entries(c, fit)
    log(f"filter: R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_f * 1e12:.3f} pF, "
        f"C2 {fit.c2_f * 1e12:.4f} pF a side")
    log(f"pump at trim {ft.TRIM}: up {p['up'] * 1e6:.3f} uA, dn {p['dn'] * 1e6:.3f} uA a side; "
        f"idle at vctl -0.8/0/+0.8 V (en high) " +
        "/".join(f"{p['leak'][v] * 1e9:+.3f}" for v in (-0.8, 0.0, 0.8)) + " nA; "
        f"hold (en low) at -0.8/+0.8 V {p['hold'][-0.8] * 1e9:+.4f}/{p['hold'][0.8] * 1e9:+.4f} nA")
    log(f"bias: en to ok {p['bias_start'] * 1e9:.1f} ns")
    t = p["pre_times"]
    log(f"pre ties: vctl {p['pre_lo']:+.4f} / {p['pre_hi']:+.4f} V; step to 63 % in "
        f"{t[0.632] * 1e9:.1f} ns, 90 % in {t[0.9] * 1e9:.0f} ns, slow tail {t['slow'] * 1e9:.0f} ns; "
        f"single-pole equivalent (area) {p['pre_tau'] * 1e9:.1f} ns")
    guess = GUESS16.get(os.environ.get("SIGNOFF_PROCESS", ""), 600e6)
    # every point from its own start, read after SETTLE cycles: as the ring
    # reads after long running (hipq.fit, SETTLE), so one table serves the
    # model and the loop; with divider (loop-full) the runs carry the whole
    # divider running at N = 16 on cdiv, as in the transistor loop
    table = ft.RingTable(c, guess, divider)
    choices, full = ft.reachable_bands(table, ns, fit.pre_v)
    # how each N can end in CAL_FAIL, read as reachable_bands reads the ring
    f_zero = lambda b: table.get(b, 0.0)                                  # noqa: E731
    f_end = lambda b: (table.at(b, -fit.pre_v), table.at(b, fit.pre_v))   # noqa: E731
    why = {}
    for n in ns:
        why[n] = []
        _, can_fail, _ = lg.calibration_choices(f_zero, f_end, n, why=why[n])
        if can_fail != choices[n][1] or can_fail != bool(why[n]):
            raise bl.BenchError(f"N = {n}: calibration's ways to fail read twice disagree")
    if whole_bank:
        ft.other_bands(table, full)
    log(f"ring: {table.runs} points in {table.batches} ngspice runs")
    for band in sorted({b for b, _ in table.f}):
        pts = {v: f for (b, v), f in table.f.items() if b == band}
        if all(v in pts for v in ft.WINDOW):
            fit.ring[band] = {v: table.get(band, v) for v in ft.WINDOW}
        elif all(v in pts for v in ft.CAL_POINTS):
            fit.ring[band] = {v: table.get(band, v) for v in ft.CAL_POINTS}
        log(f"band {band:2d}: " + "  ".join(
            f"{v:+.1f} V {'---' if pts.get(v) is None else f'{pts[v] / 1e6:.2f}'}"
            for v in sorted(pts)) + ("" if band in fit.ring else "  (not in the fit)"))
    for n in ns:
        chosen, can_fail = choices[n]
        log(f"N = {n}: calibration can choose {sorted(chosen) or 'no band'}"
            + ("; some counts end in calibration failure:" if can_fail else "")
            + "".join(f"\n    {w}" for w in why[n]))
    q = ft.pfd_entries(c, fit)
    log(f"pfd: reset {q['reset'] * 1e12:.1f} ps; wide at {q['wide_late'] * 1e12:.1f} ps "
        f"(fb late) / {q['wide_early'] * 1e12:.1f} ps (fb early); stuck {q['stuck'] * 1e9:.3f} ns")
    # the divider at N = 16's band and lock point (the loop bench's start)
    n_div = 16 if 16 in ns else max(ns)
    if not choices[n_div][0]:
        raise bl.BenchError(f"N = {n_div}: calibration can choose no band")
    band = min(choices[n_div][0])
    vctl, _ = lg.lock_point(fit.table(band), n_div * F_REF)
    delay, f_div, per = ft.measure_div(c, band, vctl)
    fit.div_delay_s = delay
    f_fit = lg.freq_at(fit.table(band), vctl)
    log(f"divider: clock edge to fb edge {delay * 1e12:.1f} ps (band {band}, vctl {vctl:+.4f} V; "
        f"with the divider on cdiv the ring ran {f_div / 1e6:.3f} MHz, the fit says "
        f"{f_fit / 1e6:.3f} MHz: {100 * (f_div / f_fit - 1):+.3f} %)")
    return fit, choices, table


def write(c, fit, label):
    path = c["dir"] / "hipq_fit.txt"
    ft.write_fit(fit, path, f"{label} bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
    log(f"fit file {path}")
    for line in path.read_text().splitlines():
        print("  fit: " + line, file=sys.stderr)
    return path


def bandwidths(fit, choices):
    """(bw_min, bw_max, peaking) in MHz, MHz, dB over every N and band."""
    up, dn = fit.icp[ft.TRIM]
    icp = 0.5 * (up + dn)
    rows = []
    for n, (chosen, _) in sorted(choices.items()):
        if not chosen:
            raise bl.BenchError(f"N = {n}: calibration can choose no band")
        for band in sorted(chosen):
            vctl, kvco = lg.lock_point(fit.table(band), n * F_REF)
            loop = lg.Loop(icp=icp, r=fit.r_ohm, c1=fit.c1_f, c2=fit.c2_f, kvco=kvco, n=n)
            fig = lg.figures(loop)
            gain = 2 * icp * fit.r_ohm * kvco / n
            log(f"N = {n} band {band:2d}: lock at {vctl:+.3f} V, Kvco {kvco / 1e6:.2f} MHz/V "
                f"(Kvco/f {kvco / (n * F_REF):.4f} /V), 2 I R Kvco / N {gain / 1e6:.3f} MHz "
                f"({gain / NOMINAL_GAIN:.3f} of nominal); "
                f"bw {fig['bandwidth_mhz']:.3f} MHz, peaking {fig['peaking_db']:.2f} dB, "
                f"margin {fig['margin_deg']:.1f} deg")
            rows.append(fig)
    w = lg.spread(rows)
    return w["bandwidth_min_mhz"], w["bandwidth_max_mhz"], w["peaking_max_db"]


def tie_agreement(c, vvp, path, fit, choices):
    """The model's ties against transistors that the fit never read: the tie
    deck (hipq.fit: the pump deck's copy B alone) and the model's tie case
    both run the sequencer's run (hipq.tie.CHECK_RUN) from the filter
    settled at the window's low end. For each change to a tie, fb's expected
    count over a search step's window from the close's wait (0.16 to 0.80 us
    after the change) and over the check's (0.64 to 1.92 us), where each
    fits in the run, with the ring at N = 16's band (800 MHz) as fitted;
    returns the largest |model - transistors| in counts. The log also gives
    vctl's difference 0.16 us after each change, and the same figures on
    the fit's own record (the pump deck's copy B, hipq.tie.SEQUENCE)."""
    if not choices[16][0]:
        raise bl.BenchError("N = 16: calibration can choose no band")
    band = min(choices[16][0])
    table = fit.table(band)
    f_of_v = lambda v: lg.freq_at(table, v, extrapolate=True)     # noqa: E731
    runs = (("the fit's own record (pump deck, copy B)", tie.SEQUENCE, tie.T_END,
             ft.read_pre_record(c),
             {"t0_ns": f"{tie.T0 * 1e9:.3f}", "hold_ns": f"{tie.HOLD * 1e9:.3f}"}),
            ("the sequencer's run (tie deck, never fitted)", tie.CHECK_RUN, tie.RUN_END,
             None, {"seq": tie.seq_arg(tie.CHECK_RUN), "pre": tie.CHECK_RUN[0][0],
                    "vctl": f"{tie.V_START:.4f}", "t_end_ns": f"{tie.RUN_END * 1e9:.3f}"}))
    for name, seq, t_end, rec, args in runs:
        if rec is None:
            t_start = time.monotonic()
            rec = ft.measure_tie_run(c)
            log(f"tie deck: {time.monotonic() - t_start:.1f} s")
        r = mr.run_case(vvp, path, "tie", c["dir"], trace=True, reader=tie.read_trace,
                        band=band, **args)
        if r.failures:
            raise bl.BenchError("the model's tie case failed: " + "; ".join(r.fails))
        trans = (rec["t"], rec["vctl"])
        rows = tie.count_errors(r.trace, trans, f_of_v, 16, tie.windows(seq, t_end))
        dv = {tc: d for tc, *_, d in tie.vctl_errors(r.trace, trans, seq)}
        t1 = seq[1][1]
        log(f"ties on {name}, band {band}: vctl at the first change ({t1 * 1e6:.2f} us) "
            f"{np.interp(t1, *r.trace):+.4f} V (model), "
            f"{np.interp(t1, *trans):+.4f} V (transistors)")
        for tc, a, b, win, cm, ct, d in rows:
            lo, hi = (tie.CLOSE_WAIT, tie.CLOSE_WAIT + tie.STEP_WINDOW) if win == "close" \
                else (tie.WAIT, tie.WAIT + tie.WINDOW)
            log(f"  {a} to {b} at {tc * 1e6:.2f} us: vctl {1e3 * dv[tc]:+.3f} mV off at "
                f"0.16 us; {win} window {lo * 1e6:.2f} to {hi * 1e6:.2f} us counts "
                f"{cm:.4f} (model) / {ct:.4f} (transistors), {d:+.4f}")
        worst = tie.worst(rows)
        log(f"  largest: {worst[-1]:+.4f} counts ({worst[1]} to {worst[2]} at "
            f"{worst[0] * 1e6:.2f} us, {worst[3]} window); vctl at 0.16 us off by "
            f"{1e3 * max(dv.values(), key=abs):+.3f} mV at most")
    # the row reads the sequencer's run alone
    return abs(worst[-1])


def model_bench(c):
    fit, choices, _ = measure_blocks(c, NS, True, False)
    path = write(c, fit, "model")
    bw_min, bw_max, peak = bandwidths(fit, choices)
    vvp = mr.compile_model(c["dir"])
    log("model compiled")
    tie_err = tie_agreement(c, vvp, path, fit, choices)
    failures = 0
    cold = []
    for n in NS:
        r = mr.run_case(vvp, path, "coldstart", c["dir"], n=n)
        x = r.figure("coldstart_us")
        failures += r.failures
        log(f"coldstart N = {n}: {x:.3f} us; " + ", ".join(
            f"{k} {v}" for k, v in r.figures.items() if k != "coldstart_us")
            + "".join(f"\n    FAIL: {f}" for f in r.fails))
        cold.append(x)
    rel, pulses = [], []
    for n in RELOCK_NS:
        for k in range(RELOCK_PHASES):
            phase = k / RELOCK_PHASES
            r = mr.run_case(vvp, path, "relock", c["dir"], n=n, phase=f"{phase:.4f}")
            x = r.figure("relock_us")
            failures += r.failures
            log(f"relock N = {n} phase {phase:.4f}: {x:.3f} us; " + ", ".join(
                f"{k2} {v}" for k2, v in r.figures.items() if k2 != "relock_us")
                + "".join(f"\n    FAIL: {f}" for f in r.fails))
            rel.append(x)
            pulses.append((r.figure("first_pulse_ns"), n, phase))
    lo, hi = min(pulses), max(pulses)
    log(f"first pump pulse after the restart: least {lo[0]:.3f} ns (N = {lo[1]}, phase "
        f"{lo[2]:.4f}), greatest {hi[0]:.3f} ns (N = {hi[1]}, phase {hi[2]:.4f}); by N: "
        + "; ".join(f"N = {n} {min(p for p, nn, _ in pulses if nn == n):.3f} to "
                    f"{max(p for p, nn, _ in pulses if nn == n):.3f} ns" for n in RELOCK_NS))
    r = mr.run_case(vvp, path, "corner", c["dir"])
    lf = r.figure("logic_failures")
    if lf != int(lf) or lf < 0:
        raise mr.ModelError(f"logic_failures = {lf} is not a count")
    corner_fail = max(int(lf), r.failures)
    log(f"corner case: logic_failures {int(lf)}, FAIL lines {len(r.fails)}, "
        f"assert_failures {r.assert_failures}"
        + "".join(f"\n    FAIL: {f}" for f in r.fails))
    failures += corner_fail
    # every N whose calibration can end in CAL_FAIL at some window phase,
    # whether or not the one phase the cases ran hit it
    cal_fail = [n for n in NS if choices[n][1]]
    log("calibration: " + (f"N = {', '.join(str(n) for n in cal_fail)} can end in CAL_FAIL "
                           "at some window phase (the N lines above say how)"
                           if cal_fail else "no N can end in CAL_FAIL"))
    failures += len(cal_fail)
    log(f"logic_failures {failures}: coldstart and relock {failures - corner_fail - len(cal_fail)}, "
        f"corner case {corner_fail}, N that can end in CAL_FAIL {len(cal_fail)}")
    up, _ = fit.icp[ft.TRIM]
    print(f"coldstart_us = {max(cold):.3f}")
    print(f"relock_us = {max(rel):.3f}")
    print(f"bw_min_mhz = {bw_min:.4f}")
    print(f"bw_max_mhz = {bw_max:.4f}")
    print(f"peaking_db = {peak:.3f}")
    print(f"logic_failures = {failures}")
    print(f"icp_ua = {up * 1e6:.3f}")
    print(f"tie_count_err = {tie_err:.4f}")
    print(f"first_pulse_ns_min = {lo[0]:.3f}")
    print(f"first_pulse_ns_max = {hi[0]:.3f}")


def calibrated_band(table, pre_v, n=16):
    """Calibration's choice for N = n from the fewest ring points: the
    search's path at vctl = 0, then the window points of each code that the
    check reads (the ties' frequencies interpolate between them), the
    search's final codes in one batch. Returns (chosen codes, can_fail)."""
    f_zero = lambda b: table.get(b, 0.0)                              # noqa: E731
    f_end = lambda b: (table.at(b, -pre_v), table.at(b, pre_v))       # noqa: E731
    table.measure([(16, 0.0)])
    for _ in range(12):
        try:
            finals, _ = lg.search_results(f_zero, n, F_REF)
            break
        except KeyError as exc:
            # the rest of the search's path from estimates, in one batch
            est = lambda b: table.f.get((b, 0.0)) or table.estimate(b, 0.0)[0]  # noqa: E731
            guess, visited = lg.search_results(est, n, F_REF)
            table.measure({(b, 0.0) for b in visited | guess} | {exc.args[0]})
    else:
        raise ft.FitError(f"N = {n}: the search's path did not close")
    table.measure([(b, v) for b in finals for v in ft.WINDOW])
    for _ in range(4):
        try:
            chosen, can_fail, _ = lg.calibration_choices(f_zero, f_end, n, F_REF)
            return chosen, can_fail
        except KeyError as exc:
            # a move of the check: the neighbour's window points
            table.measure([(exc.args[0][0], v) for v in ft.WINDOW])
    raise ft.FitError(f"N = {n}: the check's points did not close")


def loop_fits(c):
    """What the split loop bench's rows need: the filter, pump, bias and
    ties, the ring along calibration's path for N = 16 and the chosen band's
    window points (short runs, as the model bench's), the PFD, and the
    divider at the lock point, whose run gives the transistor ring's start
    frequency. Returns (Fit, band, chosen, can_fail, f_start)."""
    import os
    fit = ft.Fit(corner=c["name"], vdd=c["vdd"])
    p = ft.pump_entries(c, fit)
    log(f"filter: R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_f * 1e12:.3f} pF, "
        f"C2 {fit.c2_f * 1e12:.4f} pF a side; pump at trim {ft.TRIM}: up "
        f"{p['up'] * 1e6:.3f} uA, dn {p['dn'] * 1e6:.3f} uA a side; bias en to ok "
        f"{p['bias_start'] * 1e9:.1f} ns; pre ties {p['pre_lo']:+.4f} / {p['pre_hi']:+.4f} V")
    guess = GUESS16.get(os.environ.get("SIGNOFF_PROCESS", ""), 600e6)
    table = ft.RingTable(c, guess)
    chosen, can_fail = calibrated_band(table, fit.pre_v)
    if not chosen:
        raise bl.BenchError("N = 16: calibration can choose no band")
    if can_fail:
        # a start the logic reaches only on some window phases: no figure
        raise bl.BenchError("N = 16: calibration can end in CAL_FAIL at some window "
                            "phase, so the loop's start is not one the logic always reaches")
    band = min(chosen)
    table.measure([(band, v) for v in ft.WINDOW])
    log(f"ring: {table.runs} points in {table.batches} ngspice runs; N = 16: calibration "
        f"can choose {sorted(chosen)}")
    for b in sorted({b for b, _ in table.f}):
        pts = {v: f for (bb, v), f in table.f.items() if bb == b}
        if all(v in pts for v in ft.WINDOW):
            fit.ring[b] = {v: table.get(b, v) for v in ft.WINDOW}
        log(f"band {b:2d}: " + "  ".join(
            f"{v:+.1f} V {'---' if pts[v] is None else f'{pts[v] / 1e6:.2f}'}"
            for v in sorted(pts)))
    q = ft.pfd_entries(c, fit)
    log(f"pfd: reset {q['reset'] * 1e12:.1f} ps; wide at {q['wide_late'] * 1e12:.1f} / "
        f"{q['wide_early'] * 1e12:.1f} ps; stuck {q['stuck'] * 1e9:.3f} ns")
    vctl, _ = lg.lock_point(fit.table(band), 16 * F_REF)
    delay, f_start, _ = ft.measure_div(c, band, vctl)
    fit.div_delay_s = delay
    log(f"divider: clock edge to fb edge {delay * 1e12:.1f} ps; the transistor ring at "
        f"band {band}, vctl {vctl:+.4f} V (the fit's 800 MHz) with the divider on cdiv: "
        f"{f_start / 1e6:.4f} MHz")
    return fit, band, chosen, can_fail, f_start


def loop_bench(c):
    """The specification's split loop: the settling run, the open start,
    then ten reference cycles on transistors alone from the corrected
    preset with fb kicked."""
    from hipq import split, tloop
    the_kick = kick()
    fit, band, chosen, _, f_start = loop_fits(c)
    t_blocks = time.monotonic() - T0
    path = write(c, fit, "loop")
    points = fit.table(band)
    f_out = 16 * F_REF
    vctl, kvco = lg.lock_point(points, f_out)
    df_ppm = (f_start / lg.freq_at(points, vctl) - 1) * 1e6
    start_ferr = (f_start / f_out - 1) * 100
    log(f"start: band {band}, vctl {vctl:+.4f} V for 800 MHz, Kvco {kvco / 1e6:.1f} MHz/V; "
        f"the transistor ring runs {start_ferr:+.4f} % from 800 MHz there")
    vvp = mr.compile_model(c["dir"])
    log("model compiled; settling run starts")
    r = split.run_settling(c, band, points, vctl, df_ppm, fit.div_delay_s, PHASE_ERR)
    split.report_settling(r)
    step = r["first_pe_s"]
    t_us = (r["trace"][-1][1] - r["trace"][0][1]) * 1e6 + 0.1
    m = mr.run_case(vvp, path, "step", c["dir"], trace=True, band=band,
                    vctl=f"{vctl:.6f}", pe_ns=f"{step * 1e9:.6f}", df_ppm=f"{df_ppm:.3f}",
                    t_us=f"{t_us:.3f}")
    if m.failures:
        raise bl.BenchError("the model's step case failed: " + "; ".join(m.fails))
    agree, at = mr.agreement(r["trace"], m.trace, step)
    log(f"settling run against the model's step: first fb - ref {step * 1e12:+.1f} ps, ring "
        f"{df_ppm:+.1f} ppm from the fit; largest difference {agree:.2f} % at cycle {at}")
    for k, t, e in r["trace"][::5]:
        mo = next((x for kk, _, x in m.trace if kk == k), math.nan)
        log(f"  cycle {k:3d} {t * 1e6:7.3f} us  settling run {e * 1e12:+9.1f} ps  "
            f"model {mo * 1e12:+9.1f} ps")
    # the open start: the transistor ring's own offset at the preset
    c1 = tloop.c1_nodes(c["netlist"])
    pe_lock = r["static_offset_s"]
    t_open = time.monotonic()
    o = split.run_open(c, band, r["end"], points)
    split.report_open(o)
    preset = split.corrected_preset(r["end"], c1, o["dv"])
    # ten cycles on transistors from the corrected preset, fb kicked
    log(f"ten transistor cycles start: band {band}, filter preset to the settling run's end "
        f"moved by {o['dv'] * 1e3:+.3f} mV, first fb edge {the_kick * 1e12:+.0f} ps against its "
        f"lock offset {pe_lock * 1e12:+.1f} ps")
    w, wall = split.run_ten_cycles(c, band, preset, pe_lock + the_kick)
    ten = split.measure_ten(w, c["vdd"], points, c1, fit.c1_f, fit.c2_f, pe_lock)
    split.report_ten(ten)
    log(f"ten transistor cycles: wall {wall:.0f} s; open start {o['wall_s']:.0f} s: the open "
        f"ring {o['offset_ppm']:+.1f} ppm from 800 MHz, the corrected start's residual "
        f"{(ten['f_open_hz'] / f_out - 1) * 1e6:+.1f} ppm (ck0 open before the first pair)")
    log(f"wall by part: block runs {t_blocks:.0f} s, settling run {r['wall_s']:.0f} s, "
        f"model step and readings {t_open - T0 - t_blocks - r['wall_s']:.0f} s, open start "
        f"{o['wall_s']:.0f} s, ten cycles {wall:.0f} s, whole bench {time.monotonic() - T0:.0f} s")
    log(f"settling run: lock_err_ps {r['lock_err_ps']:.3f}, agree_err_pct {agree:.2f}, "
        f"start_ferr_pct {start_ferr:.4f}")
    log(f"ten transistor cycles: ref_spur_dbc {ten['ref_spur_dbc']:.2f}, power_mw "
        f"{ten['power_mw']:.3f}, count_errors {ten['count_errors']}, sign_errors "
        f"{ten['sign_errors']}, fit_ferr_pct {ten['fit_ferr_pct']:.4f}")
    print(f"lock_err_ps = {r['lock_err_ps']:.3f}")
    print(f"agree_err_pct = {agree:.2f}")
    print(f"start_ferr_pct = {start_ferr:.4f}")
    print(f"ref_spur_dbc = {ten['ref_spur_dbc']:.2f}")
    print(f"power_mw = {ten['power_mw']:.3f}")
    print(f"count_errors = {ten['count_errors']}")
    print(f"sign_errors = {ten['sign_errors']}")
    print(f"fit_ferr_pct = {ten['fit_ferr_pct']:.4f}")


def loop_full_bench(c):
    """The whole transistor loop (make loop-full, outside CI)."""
    from hipq import tloop
    fit, choices, table = measure_blocks(c, (16,), False, True)
    path = write(c, fit, "loop")
    chosen, can_fail = choices[16]
    band = min(chosen)
    vctl, kvco = lg.lock_point(fit.table(band), 16 * F_REF)
    log(f"start: band {band} (calibration can choose {sorted(chosen)}), vctl {vctl:+.4f} V "
        f"for 800 MHz, Kvco {kvco / 1e6:.1f} MHz/V")
    vvp = mr.compile_model(c["dir"])
    log("model compiled; transistor loop starts")
    r = tloop.run_transistor_loop(c, band, vctl, PHASE_ERR)
    tloop.report(r)
    f_out = 16 * F_REF
    start_ferr = (r["f_open_hz"] / f_out - 1) * 100
    # the transistors' locked frequency, from the drift of fb - ref over the
    # last 20 reference cycles (19 periods)
    f_locked = f_out / (1 + r["drift_s"] * F_REF / 19)
    f_fit = lg.freq_at(fit.table(band), r["vctl_settled"], extrapolate=True)
    fit_ferr = abs(f_fit / f_locked - 1) * 100
    log(f"locked: {f_locked / 1e6:.5f} MHz at vctl {r['vctl_settled']:+.4f} V; the fit gives "
        f"{f_fit / 1e6:.5f} MHz there ({100 * (f_fit / f_locked - 1):+.4f} %)")
    # the model from the same phase and frequency error
    f_preset = lg.freq_at(fit.table(band), vctl, extrapolate=True)
    df_ppm = (r["f_open_hz"] / f_preset - 1) * 1e6
    step = r["first_pe_s"]
    # the model runs as long after the step as the transistor trace does
    t_us = (r["trace"][-1][1] - r["trace"][0][1]) * 1e6 + 0.1
    m = mr.run_case(vvp, path, "step", c["dir"], trace=True, band=band,
                    vctl=f"{vctl:.6f}", pe_ns=f"{step * 1e9:.6f}", df_ppm=f"{df_ppm:.3f}",
                    t_us=f"{t_us:.3f}")
    if m.failures:
        raise bl.BenchError("the model's step case failed: " + "; ".join(m.fails))
    agree, at = mr.agreement(r["trace"], m.trace, step)
    log(f"model step: band {band}, vctl {vctl:+.4f} V, first fb - ref {step * 1e12:+.1f} ps, "
        f"ring {df_ppm:+.1f} ppm from the fit at the preset; largest difference at cycle {at}")
    for k, t, e in r["trace"][::5]:
        mo = next((x for kk, _, x in m.trace if kk == k), math.nan)
        log(f"  cycle {k:3d} {t * 1e6:7.3f} us  transistors {e * 1e12:+9.1f} ps  "
            f"model {mo * 1e12:+9.1f} ps")
    print(f"lock_err_ps = {r['lock_err_ps']:.3f}")
    print(f"ref_spur_dbc = {r['ref_spur_dbc']:.2f}")
    print(f"power_mw = {r['power_mw']:.3f}")
    print(f"start_ferr_pct = {start_ferr:.4f}")
    print(f"fit_ferr_pct = {fit_ferr:.4f}")
    print(f"agree_err_pct = {agree:.2f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop", "loop-full"):
        print("usage: python3 benches/pll.py model|loop|loop-full", file=sys.stderr)
        return 2
    try:
        c = bl.corner()
        log(f"{argv[1]} bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
        if argv[1] == "model":
            model_bench(c)
        elif argv[1] == "loop":
            loop_bench(c)
        else:
            loop_full_bench(c)
    except (bl.BenchError, ft.FitError, lg.LoopError, mr.ModelError, ms.MeasureError,
            spice.SpiceError, tie.TieError) as exc:
        log(f"{argv[1]} bench failed: {exc}")
        return 1
    log(f"{argv[1]} bench done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
