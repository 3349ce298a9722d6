#!/usr/bin/env python3
"""Drawn bench: the extracted hipq_ring alone, loaded by its next stage.

A signoff command bench of the analog configuration (signoff/hipq_ring.toml):
$SIGNOFF_NETLIST holds hipq_ring as Magic extracted it from its layout
(flat, with the schematic's ports and net names and its wiring as
capacitors). The load is the built schematic of the next stage,
build/cells/hipq_qbuf.spice, included by this bench rather than listed as a
cell (a listed cell without a layout fails an analog configuration): 20 fF
of estimated wire from each ring output to hipq_qbuf's input, and on every
qbuf output the lane loads (20 fF of wire, then four 200 fF kit MIMs), with
cdiv into a kit inverter as the divider's clock input. vcp and vcn come
from sources at vdd/2 +- vctl/2 through 0.14 kOhm of kit poly onto 2 pF of
kit MIM (the pump and filter's capacitance); each band bit from a source
through 1 kOhm of kit poly.

Two transients, one ngspice process each, run one after the other:
  top     band 31 at vctl = +0.8 V (the top of the control window)
  bottom  band 0 at vctl = -0.8 V (the bottom)
each started from a differential state (cell 1 high on one side, .ic on the
ring nodes n1p and n1n, which the layout labels), trap integration, at most
STEP_TOP / STEP_BOTTOM a step: 50 steps a cycle up to 4 GHz (top) and 2 GHz
(bottom). The first SETTLE of each run is left out (the off switch nodes of
the band capacitors pump up to their running level); the frequency is
measured at ck0 (qbuf's output) from its rising crossings of vdd/2 over the
rest, at least MIN_CYCLES cycles, else the bench fails.

Figures, once each:
  fmax_mhz   band 31 at vctl = +0.8 V
  fmin_mhz   band 0 at vctl = -0.8 V
  devices    kit devices in the simulated hipq_ring: every instance of a kit
             device (sky130_fd_pr__*) counted once per m unit (m, or mult
             where no m is given) and once per finger (nf). Magic's
             extraction writes each gate of a multi-finger device as its own
             instance line (nf = 1), so each finger is a line and counts
             once; a netlist that gives nf = 2 on one line counts 2. Parasitic
             capacitors and resistors (C and R elements) are not devices.
             Subcircuits of the netlist other than kit devices are counted
             through, times their own m.
  extracted  1 when the simulated hipq_ring carries wiring capacitors (an
             extraction), 0 for a schematic. On a schematic (used only to
             prove the bench) the ring's inner wire estimates of
             cells/hipq_ring_wires.spice are added, as the other benches do.

Exit status 1, with no figure printed for it, when the netlist, the qbuf
netlist or a simulation is missing or fails, or ck0 does not oscillate.
"""
import math
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hipq import benchlib as bl  # noqa: E402
from hipq import measure  # noqa: E402
from hipq import spice  # noqa: E402

QBUF = ROOT / "build" / "cells" / "hipq_qbuf.spice"
VCTL_TOP = 0.8
VCTL_BOTTOM = -0.8
STEP_TOP = 5e-12          # 50 steps a cycle up to 4 GHz
STEP_BOTTOM = 10e-12      # 50 steps a cycle up to 2 GHz
STOP_TOP = 40e-9
STOP_BOTTOM = 100e-9
SETTLE = 15e-9
MIN_CYCLES = 8
KIT_PREFIX = "sky130_fd_pr__"


class DrawnError(RuntimeError):
    """The bench cannot give a figure."""


# ---------------------------------------------------------------------------
# Netlist reading


def joined_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise DrawnError("netlist starts with a continuation line")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """{name (lower case): (ports, [element lines])} of every .subckt."""
    found, cur, name = {}, None, None
    for line in joined_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise DrawnError(f"subcircuit {name} opened inside another")
            if len(words) < 2:
                raise DrawnError("a .subckt line with no name")
            name = words[1].lower()
            cur = ([w for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            if cur is None:
                raise DrawnError(".ends with no .subckt")
            found[name] = cur
            cur, name = None, None
        elif cur is not None:
            cur[1].append(line)
    if cur is not None:
        raise DrawnError(f"subcircuit {name} has no .ends")
    return found


# key=value (the value may be a quoted or braced expression with spaces), or
# a plain word
_TOKEN = re.compile(r"""(\S+?)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|\S+)|(\S+)""")
_NUM = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def _whole(value, what, line):
    if not _NUM.match(value):
        raise DrawnError(f"{what}={value} is not a plain number in: {line}")
    x = float(value)
    if x < 1 or x != int(x):
        raise DrawnError(f"{what}={value} is not a whole number >= 1 in: {line}")
    return int(x)


def instance_units(line):
    """(model, units) of an X line: units = m (or mult) x nf."""
    params = {}
    plain = []
    for m in _TOKEN.finditer(line):
        if m.group(1) is not None:
            params[m.group(1).lower()] = m.group(2)
        else:
            plain.append(m.group(3))
    plain = plain[1:]
    if not plain:
        raise DrawnError(f"an instance with no model: {line}")
    m = params.get("m", params.get("mult", "1"))
    nf = params.get("nf", "1")
    return plain[-1].lower(), _whole(m, "m", line) * _whole(nf, "nf", line)


def count_devices(text, top="hipq_ring"):
    """Kit devices in subcircuit `top` of a SPICE text, each m unit and each
    finger once, counted through the netlist's own subcircuits."""
    cells = subckts(text)
    if top.lower() not in cells:
        raise DrawnError(f"no subcircuit {top} in the netlist")

    def walk(name, depth):
        if depth > 20:
            raise DrawnError(f"subcircuits nest too deep at {name}")
        total = 0
        for line in cells[name][1]:
            kind = line[0].lower()
            if kind == "x":
                model, units = instance_units(line)
                if model.startswith(KIT_PREFIX):
                    total += units
                elif model in cells:
                    total += units * walk(model, depth + 1)
                else:
                    raise DrawnError(f"instance of unknown subcircuit {model}: {line}")
            elif kind in "mqdj":
                raise DrawnError(f"a device that is no kit subcircuit: {line}")
        return total

    n = walk(top.lower(), 0)
    if n == 0:
        raise DrawnError(f"{top} holds no kit device")
    return n


def is_extracted(text, top="hipq_ring"):
    """True when `top` carries capacitor elements (its schematic has none)."""
    cells = subckts(text)
    if top not in cells:
        raise DrawnError(f"no subcircuit {top} in the netlist")
    return any(line[0] in "cC" for line in cells[top][1])


def nets_of(text, top="hipq_ring"):
    """Every node name used inside subcircuit `top`, in lower case."""
    ports, lines = subckts(text)[top]
    nets = {p.lower() for p in ports}
    for line in lines:
        for w in line.split()[1:]:
            if "=" in w:
                break
            nets.add(w.lower())
    return nets


# ---------------------------------------------------------------------------
# Measurement


def frequency_mhz(t, v, vdd, t_from=SETTLE, min_cycles=MIN_CYCLES):
    """ck0's frequency in MHz from its rising crossings of vdd/2 after
    t_from, over at least min_cycles whole cycles."""
    if not (vdd > 0 and math.isfinite(vdd)):
        raise DrawnError(f"supply {vdd} is not a positive number")
    try:
        f = measure.frequency(t, v, vdd / 2, t_start=t_from, min_cycles=min_cycles)
    except measure.MeasureError as exc:
        raise DrawnError(f"no oscillation at ck0: {exc}") from exc
    return f / 1e6


def check_steps(f_mhz, step):
    """A run's step must give 50 steps a cycle at the frequency it read."""
    if f_mhz * 1e6 * step * 50 > 1.0 + 1e-9:
        raise DrawnError(f"{f_mhz:.1f} MHz with {step * 1e12:.1f} ps steps: "
                         "fewer than 50 steps a cycle")


# ---------------------------------------------------------------------------
# The deck


def deck(c, band, vctl, step, stop, outfile):
    vdd = c["vdd"]
    d = bl.frame(c, f"drawn bench: band {band} at vctl = {vctl:+.2f} V, {c['name']}")
    d += f".include {QBUF}\n"
    d += f"vdd vdda 0 {vdd:.4f}\n"
    for node, v in (("vcp", vdd / 2 + vctl / 2), ("vcn", vdd / 2 - vctl / 2)):
        d += (f"v{node} {node}_s 0 {v:.4f}\n"
              f"xr{node} {node}_s {node} 0 sky130_fd_pr__res_high_po_5p73 l=1.15 mult=1\n"
              f"xc{node} {node} 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 mult=1\n")
    for b in range(5):
        node = f"band[{b}]"
        v = vdd if (band >> b) & 1 else 0.0
        d += (f"vband{b} {node}_s 0 {v:.4f}\n"
              f"xrband{b} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 l=0.35 mult=1\n"
              f"cband{b} {node} 0 5f\n")
    # hipq_qbuf, 20 fF between the blocks, the divider's input and the lane
    # loads; the ring's inner wire estimates only on a schematic ring
    d += bl.ring_loaded(c["netlist"])
    d += f".ic v(xring.n1p)={vdd:.4f} v(xring.n1n)=0\n"
    d += ".save v(ck0)\n"
    d += (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
          f"tran {step:.4g} {stop:.4g} 0 {step:.4g}\n"
          f"wrdata {outfile} v(ck0)\nquit\n.endc\n.end\n")
    return d


def run_point(c, tag, band, vctl, step, stop, extracted):
    work = c["dir"]
    out = work / f"{tag}.txt"
    dk = work / f"{tag}.sp"
    dk.write_text(deck(c, band, vctl, step, stop, out.name))
    spice.run(dk, work / f"{tag}.log", cwd=work)
    data = measure.read_wrdata(out)
    if "v(ck0)" not in data:
        raise DrawnError(f"{out}: no v(ck0) column")
    f = frequency_mhz(data["time"], data["v(ck0)"], c["vdd"])
    check_steps(f, step)
    return f


def main():
    t0 = time.time()
    try:
        c = bl.corner()
        if not QBUF.is_file():
            raise DrawnError(f"{QBUF} is missing (make {QBUF.relative_to(ROOT)})")
        text = Path(c["netlist"]).read_text(errors="replace")
        devices = count_devices(text)
        extracted = is_extracted(text)
        nets = nets_of(text)
        for n in ("n1p", "n1n"):
            if n not in nets:
                raise DrawnError(f"hipq_ring has no net {n} to start from")
        fmax = run_point(c, "top", 31, VCTL_TOP, STEP_TOP, STOP_TOP, extracted)
        fmin = run_point(c, "bottom", 0, VCTL_BOTTOM, STEP_BOTTOM, STOP_BOTTOM, extracted)
    except (DrawnError, bl.BenchError, measure.MeasureError, spice.SpiceError,
            OSError) as exc:
        print(f"drawn bench failed: {exc}", file=sys.stderr)
        return 1
    print(f"fmax_mhz = {fmax:.2f}")
    print(f"fmin_mhz = {fmin:.2f}")
    print(f"devices = {devices}")
    print(f"extracted = {int(extracted)}")
    print(f"drawn bench: {c['name']}, {'extracted' if extracted else 'schematic'} ring, "
          f"{time.time() - t0:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
