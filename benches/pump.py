#!/usr/bin/env python3
"""Pump bench: the model fit's pump deck alone, a short row that a slip in
the pump moves.

A signoff command bench, two ngspice processes a corner, one after the
other: hipq_lf's admittance (R, C1, C2) and the pump deck of the model's
fit (hipq.fit.pump_deck: hipq_cp with its own hipq_bias, outputs held
through kit poly for the currents and leaks; a second copy into hipq_lf,
en low, running the preset ties as the check and a search do, hipq.tie).
The ties' resistances are fitted as the model bench fits them.

Figures:
  icp_ua, icp_dn_ua   up and dn current a side at trim 2, vctl = 0
  r_kohm, ixr_v       the filter's R, and the mean of up and dn times R
  leak_p08_na, leak_m08_na   net current a side that moves vctl, pump idle
                      with en high, at vctl = +0.8 and -0.8 V (+ raises vctl)
  hold_leak_na        the same with en low, the larger of the two ends
  bias_start_ns       hipq_bias: en to ok
  pre_v               |vctl| under the 10 and 11 ties
  tie_settle_us       the longest time, over the sequence's three changes
                      of pre, for vctl to stay within 0.1 % of its step
  tie_err_016_mv, tie_err_064_mv   the largest |vctl - its final level| at
                      0.16 us and 0.64 us after a change (the sequencer's
                      close and count waits)
  tie_tau_fast_ns, tie_tau_slow_ns   the 11 to 10 step's two time constants
  tie_rt_kohm, tie_rz_kohm, tie_rl_kohm   the fitted resistances (outputs,
                      C1 nodes, ladder a side at the 10 and 11 taps)
  tie_fit_mv, tie_fit_rms_mv   the tie fit's largest and rms misfit (the
                      largest falls in the first ns after a change: the
                      decoder's delay and the gates' turn-on)
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq import benchlib as bl  # noqa: E402
from hipq import fit as ft  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import spice  # noqa: E402
from hipq import tie  # noqa: E402


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def main():
    t0 = time.time()
    c = bl.corner()
    log(f"pump bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
    fit = ft.Fit(corner=c["name"], vdd=c["vdd"])
    p = ft.pump_entries(c, fit)
    up, dn = fit.icp[ft.TRIM]
    q = p["pre_fit"]
    steps = p["pre_steps"]
    log(f"filter: R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_f * 1e12:.3f} pF, "
        f"C2 {fit.c2_f * 1e12:.4f} pF a side")
    log(f"pump at trim {ft.TRIM}: up {up * 1e6:.3f} uA, dn {dn * 1e6:.3f} uA; idle at "
        "-0.8/0/+0.8 V " + "/".join(f"{p['leak'][v] * 1e9:+.3f}" for v in (-0.8, 0.0, 0.8))
        + f" nA; hold {p['hold'][-0.8] * 1e9:+.4f}/{p['hold'][0.8] * 1e9:+.4f} nA")
    t = p["pre_times"]
    log(f"pre 11 to 10: 63 % in {t[0.632] * 1e9:.1f} ns, 90 % in {t[0.9] * 1e9:.1f} ns; "
        f"time constants {t['fast'] * 1e9:.1f} and {t['slow'] * 1e9:.1f} ns; "
        f"single pole of the same area {p['pre_tau'] * 1e9:.1f} ns")
    log(f"total {time.time() - t0:.0f} s")
    print(f"icp_ua = {up * 1e6:.3f}")
    print(f"icp_dn_ua = {dn * 1e6:.3f}")
    print(f"r_kohm = {fit.r_ohm / 1e3:.3f}")
    print(f"ixr_v = {0.5 * (up + dn) * fit.r_ohm:.4f}")
    print(f"leak_p08_na = {p['leak'][0.8] * 1e9:.3f}")
    print(f"leak_m08_na = {p['leak'][-0.8] * 1e9:.3f}")
    print(f"hold_leak_na = {fit.hold_leak * 1e9:.4f}")
    print(f"bias_start_ns = {p['bias_start'] * 1e9:.1f}")
    print(f"pre_v = {fit.pre_v:.4f}")
    print(f"tie_settle_us = {max(s['t01pct'] for s in steps.values()) * 1e6:.4f}")
    print(f"tie_err_016_mv = {max(abs(s['err016']) for s in steps.values()) * 1e3:.3f}")
    print(f"tie_err_064_mv = {max(abs(s['err064']) for s in steps.values()) * 1e3:.4f}")
    print(f"tie_tau_fast_ns = {t['fast'] * 1e9:.2f}")
    print(f"tie_tau_slow_ns = {t['slow'] * 1e9:.2f}")
    print(f"tie_rt_kohm = {q['rt'] / 1e3:.4f}")
    print(f"tie_rz_kohm = {q['rz'] / 1e3:.4f}")
    print(f"tie_rl_kohm = {q['rl'] / 1e3:.4f}")
    print(f"tie_fit_mv = {q['misfit_max'] * 1e3:.3f}")
    print(f"tie_fit_rms_mv = {q['misfit_rms'] * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (bl.BenchError, ft.FitError, ms.MeasureError, spice.SpiceError,
            tie.TieError) as exc:
        log(f"pump bench failed: {exc}")
        sys.exit(1)
