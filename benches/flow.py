#!/usr/bin/env python3
"""HIPQ's flow bench: the logic (hipq_ctrl) through the kit's stock OpenROAD
flow, then its routed layout timed and its power read. A signoff command
bench with no corners: the flow times the slow and fast corners itself, and
its rows are held at tt.

    python3 benches/flow.py

1. The stock flow, OpenROAD-flow-scripts on sky130hd, from RTL to the routed
   and filled layout (flow/config.mk, flow/hipq_ctrl.sdc), on one thread:
       make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=W
   W is $SIGNOFF_DIR/flow under signoff, else build/flow; it is emptied
   first, so nothing of an earlier run is read.
2. Its routed design (6_final.odb) in one OpenROAD session a corner
   (flow/report.tcl): parasitics extracted with the platform's OpenRCX rules
   and scaled for the corner, the committed SDC, clocks propagated:
     slow  sky130_fd_sc_hd__ss_100C_1v60, R and C x 1.11: setup and hold
     fast  sky130_fd_sc_hd__ff_n40C_1v95, R and C x 0.89: setup and hold
     typ   sky130_fd_sc_hd__tt_025C_1v80, nominal R and C: power, with fb
           at 50 MHz as in lock (the SDC times it at 200 MHz)
   Each report must hold an empty check_setup (no unconstrained endpoint, no
   clock missing, no loop).
3. Prints, one a line:
     setup_slack_ns  worst setup slack over slow and fast (setup, recovery
                     and the crossings' max delays), 5 % derate
     hold_slack_ns   worst hold slack over slow and fast (hold and removal)
     violations      the detailed router's DRC violations left (its log's
                     last count, equal to its DRC report's entries), plus the
                     nets that the flow's antenna check after routing flags
     power_mw        total power at typical (internal, switching and
                     leakage), OpenSTA's vectorless estimate: its default
                     activity at the inputs, propagated

Each corner's slacks and the parts of each figure go to stderr. A flow that
fails, a report or log that is missing, a line that can't be read, or a
check_setup that finds anything ends the bench with exit 1 and no figure.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "flow/config.mk"
SDC = ROOT / "flow" / "hipq_ctrl.sdc"
REPORT_TCL = ROOT / "flow" / "report.tcl"
DESIGN = "hipq_ctrl"
PLATFORM = "sky130hd"
# (name, Liberty, factor on extracted R and C, what the session reports)
SESSIONS = (
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60", 1.11, "timing"),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95", 0.89, "timing"),
    ("typ", "sky130_fd_sc_hd__tt_025C_1v80", 1.0, "power"),
)
T0 = time.monotonic()


class FlowError(RuntimeError):
    """A flow or report that failed, is missing, or cannot be read."""


def log(msg):
    print(f"[{time.monotonic() - T0:6.1f} s] {msg}", file=sys.stderr, flush=True)


# ---------------------------------------------------------------------------
# Readers of the reports (tests/test_flow.py)

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text!r} is not a finite number")
    return value


def _check_setup_clean(text, name):
    """The report's check_setup section, which must be there and empty."""
    m = re.search(r"^== check_setup\n(.*?)^== end check_setup$", text, re.M | re.S)
    if not m:
        raise FlowError(f"{name}: no check_setup section")
    found = [ln for ln in m.group(1).splitlines() if ln.strip()]
    if found:
        raise FlowError(f"{name}: check_setup finds: {' / '.join(found[:5])}")


def _one_line(text, prefix, name, what):
    """The number on the one line that starts with prefix."""
    lines = [ln for ln in text.splitlines() if ln.startswith(prefix)]
    if len(lines) != 1:
        raise FlowError(f"{name}: {len(lines)} lines of {what}, not one")
    m = re.fullmatch(re.escape(prefix) + r"(\S+)", lines[0].rstrip())
    if not m:
        raise FlowError(f"{name}: garbled {what}: {lines[0]!r}")
    return _number(m.group(1), f"{name}: {what}")


def corner_slacks(text, name="report"):
    """(setup, hold) in ns from one corner's timing report: its one
    `worst slack max X` and one `worst slack min Y` line (OpenSTA's
    report_worst_slack), with an empty check_setup."""
    _check_setup_clean(text, name)
    setup = _one_line(text, "worst slack max ", name, "setup slack")
    hold = _one_line(text, "worst slack min ", name, "hold slack")
    return setup, hold


def worst_slacks(reports):
    """(setup, hold, per_corner) from {corner: report text}: the worst of
    each over the slow and fast corners, both of which must be there."""
    missing = [c for c in ("slow", "fast") if c not in reports]
    if missing:
        raise FlowError(f"no timing report at {', '.join(missing)}")
    per = {c: corner_slacks(reports[c], c) for c in ("slow", "fast")}
    return (min(s for s, _ in per.values()), min(h for _, h in per.values()), per)


def total_power_mw(text, name="power report"):
    """Total power in mW from OpenSTA's report_power: the `Total` row's
    internal, switching, leakage and total (W), which must add up."""
    _check_setup_clean(text, name)
    rows = [ln for ln in text.splitlines() if ln.startswith("Total")]
    if len(rows) != 1:
        raise FlowError(f"{name}: {len(rows)} Total rows, not one")
    m = re.fullmatch(rf"Total\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+{_NUM}%", rows[0].strip())
    if not m:
        raise FlowError(f"{name}: garbled Total row: {rows[0]!r}")
    internal, switching, leakage, total = (_number(g, name) for g in m.groups())
    if min(internal, switching, leakage, total) < 0:
        raise FlowError(f"{name}: negative power in {rows[0]!r}")
    if abs(internal + switching + leakage - total) > 1e-3 * total + 1e-12:
        raise FlowError(f"{name}: the Total row does not add up: {rows[0]!r}")
    return total * 1e3


def route_violations(route_log, drc_report):
    """(drc, antenna) from the detailed route's log (5_2_route.log) and DRC
    report (5_route_drc.rpt): drc is the log's last `Number of violations`
    before `Complete detail routing`, which must equal the report's entries
    (`violation type:`); antenna is the last antenna check's count of nets
    after it (`Found N net violations`)."""
    done = route_log.find("Complete detail routing")
    if done < 0:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\S+)", route_log[:done])
    if not counts:
        raise FlowError("route log: no count of violations")
    m = re.fullmatch(r"(\d+)\.?", counts[-1])
    if not m:
        raise FlowError(f"route log: garbled count of violations {counts[-1]!r}")
    drc = int(m.group(1))
    entries = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if entries != drc:
        raise FlowError(f"route log counts {drc} violations, its DRC report {entries}")
    ant = [ln for ln in route_log[done:].splitlines() if "ANT-0002" in ln]
    if not ant:
        raise FlowError("route log: no antenna check after detailed routing")
    m = re.search(r"Found (\d+) net violations\.?$", ant[-1].strip())
    if not m:
        raise FlowError(f"route log: garbled antenna line {ant[-1]!r}")
    return drc, int(m.group(1))


# ---------------------------------------------------------------------------
# Runs


def _env_path(var, default=None):
    value = os.environ.get(var) or default
    if not value or not Path(value).is_dir():
        raise FlowError(f"{var} is not set to a folder ({value!r})")
    return Path(value)


def _tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"missing tool: {name}")
    return path


def run_flow(work, flow_home):
    """The stock flow into work (emptied first); its log is work/flow.log."""
    _tool("yosys")
    _tool("openroad")
    _tool("klayout")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # KLayout (the GDS merge) keeps its settings under the work folder, not HOME
    env = dict(os.environ, TMPDIR="/tmp", KLAYOUT_HOME=str(work / "klayout"))
    env.pop("MAKEFLAGS", None)
    env.pop("MFLAGS", None)
    cmd = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
           f"WORK_HOME={work}", "NUM_CORES=1"]
    log("flow: " + " ".join(cmd))
    t = time.monotonic()
    with open(work / "flow.log", "w") as out:
        rc = subprocess.call(cmd, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    log(f"flow: exit {rc} after {time.monotonic() - t:.0f} s")
    if rc != 0:
        tail = (work / "flow.log").read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed:\n" + "\n".join(tail))


def _read(path):
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path.read_text(errors="replace")


def run_report(work, results, pdk_root, flow_home, name, lib, rc, mode):
    """One OpenROAD session of flow/report.tcl; the report's text."""
    report = work / "report" / f"{name}.rpt"
    report.parent.mkdir(exist_ok=True)
    env = dict(os.environ,
               HIPQ_ODB=str(results / "6_final.odb"), HIPQ_SDC=str(SDC),
               HIPQ_LIB=str(pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / f"{lib}.lib"),
               HIPQ_RULES=str(flow_home / "platforms" / PLATFORM / "rcx_patterns.rules"),
               HIPQ_RC=str(rc), HIPQ_MODE=mode, HIPQ_REPORT=str(report))
    cmd = [_tool("openroad"), "-exit", "-no_init", "-threads", "1", "-no_splash", str(REPORT_TCL)]
    with open(report.with_suffix(".log"), "w") as out:
        # its own folder: the extractor leaves a file in the working folder
        rc_ = subprocess.call(cmd, cwd=report.parent, env=env, stdout=out, stderr=subprocess.STDOUT)
    text = report.with_suffix(".log").read_text(errors="replace")
    if rc_ != 0 or re.search(r"^\[ERROR|^Error", text, re.M):
        raise FlowError(f"report session {name} failed (exit {rc_}):\n" + "\n".join(text.splitlines()[-10:]))
    warnings = [ln for ln in text.splitlines() if ln.startswith("[WARNING")]
    if warnings:
        raise FlowError(f"report session {name} warns: {' / '.join(warnings[:5])}")
    return _read(report)


def main():
    try:
        flow_home = _env_path("FLOW_HOME")
        pdk_root = _env_path("PDK_ROOT", "/opt/pdk")
        base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build"
        work = (base / "flow").resolve()
        run_flow(work, flow_home)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        drc, ant = route_violations(_read(logs / "5_2_route.log"), _read(reports / "5_route_drc.rpt"))
        log(f"detailed route: {drc} DRC violations left; antenna check after it: {ant} nets")
        texts = {}
        for name, lib, rc, mode in SESSIONS:
            texts[name] = run_report(work, results, pdk_root, flow_home, name, lib, rc, mode)
        setup, hold, per = worst_slacks(texts)
        for name, (s, h) in per.items():
            log(f"{name}: setup slack {s:.4f} ns, hold slack {h:.4f} ns")
        power = total_power_mw(texts["typ"], "typ")
        log(f"power at typical, both clocks at 50 MHz: {power:.4f} mW")
    except FlowError as exc:
        log(f"flow bench failed: {exc}")
        return 1
    print(f"setup_slack_ns = {setup:.4f}", flush=True)
    print(f"hold_slack_ns = {hold:.4f}", flush=True)
    print(f"violations = {drc + ant}", flush=True)
    print(f"power_mw = {power:.4f}", flush=True)
    log("flow bench done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
