#!/usr/bin/env python3
"""HIPQ's logic bench: the logic's self-checking bench around the model, and
the reset test. A signoff command bench with no corners; its rows are held at
tt, whose header signoff gives it.

    python3 benches/logic.py

1. A short fit of its own at the corner given (schematic, ngspice, through
   $SIGNOFF_HEADER and $SIGNOFF_NETLIST), written in $SIGNOFF_DIR: filter,
   pump, leak, bias start, pre ties, PFD and divider measured as the model
   bench measures them (hipq.fit), and the ring only where the case `logic`
   reads it (benches/sv/hipq_logic.svh):
     - the codes that calibration reads for the ratios the cases run at
       (N = 10, 15 and 16 at 50 MHz): the search at vctl = 0, the check at
       its ties (measured at -0.8 and +0.8 V, the ties' +-pre_v read off
       that line);
     - the targets at the bank's ends, with the search's path to each and
       the check at the end code: 8 % above band 31's top at +0.8 V
       (N = 16) and 8 % under band 0's bottom at -0.8 V (N = 10); 1.5 %
       inside and 2 % past band 31's top and band 0's bottom at the ties;
     - both neighbours of the code chosen at N = 16 at the ties (the
       override case), and the band four codes under the one nearest
       800 MHz at vctl = 0 (the stall case);
     - a band read at one point only (the search's vctl = 0) gets a second
       at +0.8 V, since the model takes no band with one point.
   The ring's points run in as few ngspice processes as the search's path
   allows (code 16 at 0 V, then the predicted rest, then what the
   prediction missed), one at a time. Each point's schedule holds 1.3 times
   its estimate each way (hipq.fit's margin is 2.2 for the first point and
   grows to 1.8 with the distance in codes): at tt the estimates fall within
   6 % of the bank, and a point that its schedule misses is run again from
   its first run.
2. The model with the real logic, compiled once (Icarus), run once with
   +case=logic:
     failures        the harness's count, or more: the largest of its
                     `failures`, its FAIL lines and its assert_failures, plus
                     one for each expected check that printed neither PASS
                     nor FAIL, plus one for each N at the 50 MHz reference
                     whose calibration the fit shows can end in CAL_FAIL at
                     some window phase
3. The reset test, `python3 benches/reset/run.py` (its own work folder under
   $SIGNOFF_DIR):
     reset_unknowns  its figure, passed on

Each check's PASS or FAIL goes to stderr. A failed simulation, a missing tool,
a $fatal, a run that did not finish, a garbled or missing line or figure, or a
non-zero exit of either test ends the bench with exit 1 and no figure after
it.
"""
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hipq import benchlib as bl  # noqa: E402
from hipq import fit as ft  # noqa: E402
from hipq import loopgain as lg  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import modelrun as mr  # noqa: E402
from hipq import spice  # noqa: E402

NS = (10, 15, 16)         # the ratios the cases run at (n_write_*; the rest at 16)
F_REF = lg.F_REF
TIES = (-0.8, 0.8)        # the check's ties, measured at the window's ends
SECOND = 0.8              # the second point of a band the search reads at 0 V
BEYOND = 1.08             # the targets out of reach, 8 % past the bank's ends
INSIDE = 1.015            # end targets in reach with a short margin, at the ties
PAST = 1.02               # end targets just out of reach, at the ties
STALL_CODES = 4           # the stall case holds a band four codes too slow
GUESS16 = 470e6           # first schedule guess for code 16 at 0 V (Hz): the
                          # drawn ring at tt, 467.4 MHz in this bench
MARGIN = 1.3              # every point's schedule margin at most (the first guess's 2.2 held to it)
# The checks of the case `logic` (HIPQ model notes, "The logic's bench")
CHECKS = (
    "cal_fail_above_band_top", "cal_fail_below_band_bottom",
    "end_top_short_margin_locks", "end_bottom_short_margin_locks",
    "cal_fail_just_above_band_top", "cal_fail_just_below_band_bottom",
    "ref_loss_BIAS", "ref_loss_SEARCH", "ref_loss_CHECK", "ref_loss_CLOSE",
    "ref_loss_LOCKING", "ref_loss_LOCKED", "ref_loss_FREEZE", "ref_loss_RESTART",
    "ref_loss_APPLY", "ref_loss_CAL_FAIL",
    "locked_100us_no_false_loss",
    "watch_healthy_ref_fb_20_170mhz", "watch_stopped_ref_fb_20_170mhz",
    "n_write_10_to_16", "n_write_16_to_10", "n_write_15_to_16",
    "override_on", "override_off", "n17_refused", "ring_stall",
)
T0 = time.monotonic()


class LogicBenchError(RuntimeError):
    """Output of the harness or of the reset test that cannot be read."""


def log(msg):
    print(f"[{time.monotonic() - T0:6.1f} s] {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Reading the two tests' output


_PASS = re.compile(r"^PASS (\S+)$")
_RESET = re.compile(r"^reset_unknowns = (\d+)$")


def logic_result(text, expected=CHECKS):
    """The case `logic`'s stdout read back: (failures, checks), checks a list
    of (name, passed, why) in the order printed, then each expected check
    that printed nothing as (name, False, 'not reported').

    failures is the largest of the harness's `failures`, its FAIL lines and
    its assert_failures, plus one for each expected check not reported. A
    garbled line, a $fatal, a run that did not finish (no assert_failures),
    no `failures` line or one that is not a count, a PASS line that is not
    `PASS name`, or a check reported twice raises LogicBenchError."""
    try:
        res = mr.parse_output(text, "logic")
        value = res.figure("failures")
    except mr.ModelError as exc:
        raise LogicBenchError(str(exc)) from exc
    if value != int(value) or value < 0:
        raise LogicBenchError(f"failures = {res.figures['failures']} is not a count")
    checks, seen = [], set()

    def report(name, passed, why):
        if name in seen:
            raise LogicBenchError(f"check {name} reported twice")
        seen.add(name)
        checks.append((name, passed, why))

    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("PASS"):
            m = _PASS.match(line)
            if not m:
                raise LogicBenchError(f"garbled PASS line: {line!r}")
            report(m.group(1), True, "")
        elif line.startswith("FAIL: "):     # parse_output has read it whole
            name, _, why = line[len("FAIL: "):].partition(" ")
            if name != "assert":            # an assertion: counted below, no check of its own
                report(name, False, why)
    missing = [name for name in expected if name not in seen]
    for name in missing:
        checks.append((name, False, "not reported"))
    failures = max(int(value), len(res.fails), res.assert_failures) + len(missing)
    return failures, checks


def reset_result(text):
    """reset_unknowns from the reset test's stdout: exactly one line
    `reset_unknowns = K`; a second one, a garbled one or none raises
    LogicBenchError."""
    found = []
    for raw in text.splitlines():
        line = raw.strip()
        if "reset_unknowns" not in line:
            continue
        m = _RESET.match(line)
        if not m:
            raise LogicBenchError(f"garbled reset test line: {line!r}")
        found.append(int(m.group(1)))
    if len(found) != 1:
        raise LogicBenchError(f"{len(found)} reset_unknowns lines from the reset test, expected 1")
    return found[0]


# ---------------------------------------------------------------------------
# The short fit


def plan_ring(f, pre_v):
    """Every ring point (band, vctl) that the case `logic` reads, from
    f(band, vctl) in Hz, which may raise KeyError for a point not measured
    (passed on). Returns (points, what calibration can choose: {label: (codes,
    can_fail)})."""
    pts = set()

    def f_zero(b):
        pts.add((b, 0.0))
        return f(b, 0.0)

    def f_end(b):
        pts.update((b, v) for v in TIES)
        line = [(v, f(b, v)) for v in TIES]
        return lg.freq_at(line, -pre_v, True), lg.freq_at(line, pre_v, True)

    cal = {}
    for n in NS:
        cal[f"N = {n}"] = lg.calibration_choices(f_zero, f_end, n)[:2]
    # the targets at the bank's ends: past band 31's top and band 0's
    # bottom, and at their ties just inside and just past
    top_tie, bottom_tie = f_end(31)[1], f_end(0)[0]
    targets = [(16, BEYOND * f(31, TIES[1])), (10, f(0, TIES[0]) / BEYOND),
               (16, top_tie / INSIDE), (10, INSIDE * bottom_tie),
               (16, PAST * top_tie), (10, bottom_tie / PAST)]
    for n, ft in targets:
        cal[f"N = {n} at {ft / 1e6:.1f} MHz"] = lg.calibration_choices(f_zero, f_end, n, ft / n)[:2]
    # the override case: a neighbour of the code chosen at N = 16
    for b in cal["N = 16"][0]:
        for nb in (b - 1, b + 1):
            if 0 <= nb <= 31:
                f_end(nb)
    for b in {b for b, _ in pts}:
        if [v for bb, v in pts if bb == b] == [0.0]:
            pts.add((b, SECOND))
    # the stall case: four codes under the band nearest 800 MHz at 0 V, as
    # the harness finds it among the bands of the fit
    at0 = {b: lg.freq_at([(v, f(b, v)) for bb, v in pts if bb == b], 0.0, True)
           for b in {b for b, _ in pts}}
    near = min(at0, key=lambda b: abs(at0[b] - 16 * F_REF))
    if near - STALL_CODES >= 0:
        pts.update({(near - STALL_CODES, 0.0), (near - STALL_CODES, SECOND)})
    return pts, cal


def measure_ring(c, pre_v):
    """The planned ring points, measured; returns (fit.ring's dict, the
    calibration plan, the RingTable)."""
    table = ft.RingTable(c, GUESS16)
    wide = table.estimate

    def narrow(b, v):
        f, margin = wide(b, v)
        return f, min(margin, MARGIN)

    table.estimate = narrow
    table.measure([(16, 0.0)])

    def estimated(b, v):
        if (b, v) in table.f:
            return table.get(b, v)
        return table.estimate(b, v)[0]

    for _ in range(8):
        try:
            pts, cal = plan_ring(table.get, pre_v)
            break
        except KeyError as exc:
            want, _ = plan_ring(estimated, pre_v)
            table.measure(want | {exc.args[0]})
    else:
        raise ft.FitError("the ring's plan did not close in 8 batches")
    ring = {}
    for b, v in sorted(pts):
        ring.setdefault(b, {})[v] = table.get(b, v)
    return ring, cal, table


def block_entries(c, fit):
    """Filter, pump at trim 2, leak, hold leak, bias start, pre ties and PFD
    into the fit (hipq.fit's pump_entries and pfd_entries, as the model
    bench enters them)."""
    p = ft.pump_entries(c, fit)
    log(f"filter R {fit.r_ohm / 1e3:.3f} kOhm, C1 {fit.c1_f * 1e12:.3f} pF, "
        f"C2 {fit.c2_f * 1e12:.4f} pF; pump up/dn {p['up'] * 1e6:.3f}/{p['dn'] * 1e6:.3f} uA; "
        f"bias start {p['bias_start'] * 1e9:.1f} ns; pre ties +-{fit.pre_v:.4f} V, "
        f"tau {p['pre_tau'] * 1e9:.1f} ns")
    q = ft.pfd_entries(c, fit)
    log(f"pfd: reset {q['reset'] * 1e12:.1f} ps, wide {q['wide'] * 1e12:.1f} ps, "
        f"stuck {q['stuck'] * 1e9:.3f} ns")


def unlucky_labels(cal):
    """The labels of cal ({label: (codes, can_fail)}, as plan_ring gives it)
    that are an N at the reference ("N = 16") and can end in CAL_FAIL; the
    targets put out of reach on purpose ("N = 16 at 1131.5 MHz") are not."""
    return [label for label, (_, can_fail) in cal.items()
            if can_fail and " at " not in label]


def short_fit(c):
    fit = ft.Fit(corner=c["name"], vdd=c["vdd"])
    block_entries(c, fit)
    fit.ring, cal, table = measure_ring(c, fit.pre_v)
    log(f"ring: {sum(len(p) for p in fit.ring.values())} points of {len(fit.ring)} bands "
        f"in {table.batches} ngspice runs")
    for b in sorted(fit.ring):
        log(f"band {b:2d}: " + "  ".join(f"{v:+.1f} V {f / 1e6:.2f}"
                                         for v, f in sorted(fit.ring[b].items())))
    for label, (codes, can_fail) in cal.items():
        log(f"{label}: calibration can choose {sorted(codes) or 'no band'}"
            + ("; some counts end in calibration failure" if can_fail else ""))
    # an N at the 50 MHz reference whose calibration can end in CAL_FAIL at
    # some window phase would pass its cases on the phase they happen to run:
    # each counts as a failure (the targets out of reach must fail, and are
    # judged by their checks)
    unlucky = unlucky_labels(cal)
    chosen = cal["N = 16"][0]
    if not chosen:
        raise bl.BenchError("N = 16: calibration can choose no band")
    band = min(chosen)
    vctl, _ = lg.lock_point(fit.table(band), 16 * F_REF)
    fit.div_delay_s, f_div, _ = ft.measure_div(c, band, vctl)
    log(f"divider: clock edge to fb edge {fit.div_delay_s * 1e12:.1f} ps "
        f"(band {band}, vctl {vctl:+.4f} V, ring {f_div / 1e6:.2f} MHz)")
    path = c["dir"] / "hipq_fit.txt"
    ft.write_fit(fit, path, f"logic bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
    log(f"fit file {path}")
    return path, unlucky


# ---------------------------------------------------------------------------
# The two tests


def run_logic(c, fit_path):
    vvp = mr.compile_model(c["dir"])
    log("model and logic compiled; case logic runs")
    r = mr.run_case(vvp, fit_path, "logic", c["dir"])
    failures, checks = logic_result(r.log)
    for name, passed, why in checks:
        log(f"check {name}: " + ("PASS" if passed else f"FAIL {why}"))
    asserts = [f for f in r.fails if f.startswith("assert ")]
    for a in asserts:
        log(f"assertion: FAIL {a}")
    log(f"case logic: {sum(1 for _, p, _ in checks if p)} of {len(checks)} checks passed, "
        f"{r.assert_failures} assertions failed")
    return failures


def run_reset(c):
    work = c["dir"] / "reset"
    work.mkdir(exist_ok=True)
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    cmd = [sys.executable, str(ROOT / "benches" / "reset" / "run.py")]
    try:
        proc = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True,
                              errors="replace", stdin=subprocess.DEVNULL)
    except OSError as exc:
        raise LogicBenchError(f"cannot run the reset test: {exc}") from exc
    for line in proc.stderr.splitlines():
        log(f"reset test: {line}")
    if proc.returncode != 0:
        raise LogicBenchError(f"the reset test exited with {proc.returncode}")
    return reset_result(proc.stdout)


def main():
    try:
        c = bl.corner()
        log(f"logic bench at {c['name']}: {c['vdd']} V, {c['temp']} C")
        path, unlucky = short_fit(c)
        failures = run_logic(c, path)
        if unlucky:
            log(f"calibration can end in CAL_FAIL at {', '.join(unlucky)}: "
                f"{len(unlucky)} more failures")
        failures += len(unlucky)
        print(f"failures = {failures}", flush=True)
        k = run_reset(c)
        log(f"reset test: {k} unknown output bits")
        print(f"reset_unknowns = {k}", flush=True)
    except (bl.BenchError, ft.FitError, lg.LoopError, mr.ModelError, ms.MeasureError,
            spice.SpiceError, LogicBenchError) as exc:
        log(f"logic bench failed: {exc}")
        return 1
    log("logic bench done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
