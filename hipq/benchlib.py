"""Pieces shared by HIPQ's command benches: the corner from signoff's
environment, the lane loads, the control drive, a clock driver of kit
transistors, and the deck frame (header, cells, ngspice options).

Nothing here is ideal inside or between the IP's blocks: control voltages
reach the ring through kit poly resistors onto kit MIM capacitors, clocks come
through two kit-transistor inverters, and each phase carries its lane loads
(20 fF of estimated wire, then 4 x 200 fF kit MIM).
"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# 200 fF of kit MIM: C = 2 fF/um2 x (w + 0.15)(l + 0.15) at nominal.
LANE_MIM_UM = 9.85
PHASES = ("ck0", "ck90", "ck180", "ck270")


class BenchError(RuntimeError):
    """A bench that cannot run: a missing input, a failed simulation."""


def corner():
    """The corner signoff runs this bench at, from its environment."""
    need = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
            "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError("not run by signoff: missing " + ", ".join(missing))
    c = {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ["SIGNOFF_CORNER"],
        "temp": float(os.environ["SIGNOFF_TEMP"]),
    }
    for key in ("header", "netlist"):
        if not Path(c[key]).is_file():
            raise BenchError(f"{key} file {c[key]} is missing")
    return c


def frame(c, title, *includes):
    """Title, models and corner, the cells, and the levels above them."""
    lines = [f"* {title}", f".include {c['header']}", f".include {c['netlist']}"]
    lines += [f".include {ROOT / inc}" for inc in includes]
    lines.append(".option method=trap")
    return "\n".join(lines) + "\n"


def lane_loads(node, tag):
    """One phase's load: 20 fF of wire, then four lanes of 200 fF kit MIM."""
    out = [f"cw_{tag} {node} 0 20f"]
    for lane in range(4):
        out.append(f"xcl_{tag}_{lane} {node} 0 sky130_fd_pr__cap_mim_m3_1 "
                   f"w={LANE_MIM_UM} l={LANE_MIM_UM} mult=1")
    return "\n".join(out) + "\n"


def clock_driver():
    """Two kit inverters: a clock source's real output impedance and edges."""
    return """\
.subckt tb_clkdrv vdd vss in out
* 1 um / 2 um first stage, 2 um / 4 um second: about 40 ps edges into 50 fF
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=6.0
cmid mid vss 3f
.ends tb_clkdrv
"""


def level_pin(name, node, high, vdd, t_rise=None, edge=100e-12):
    """A logic pin from a source with real edges through 1 kOhm of kit poly.

    high: the level (True/False) it ends at; t_rise: when a low pin rises
    (None: held at its level from the start).
    """
    v1 = vdd if high else 0.0
    if t_rise is None:
        src = f"v{name} {node}_s 0 {v1}"
    else:
        src = (f"v{name} {node}_s 0 pwl(0 0 {t_rise:.6g} 0 "
               f"{t_rise + edge:.6g} {vdd})")
    # res_high_po_0p35: about 1 kOhm/sq less end effects; 0.35 x 0.35 um = 1 kOhm
    res = (f"xr{name} {node}_s {node} 0 sky130_fd_pr__res_high_po_0p35 "
           f"l=0.35 mult=1")
    return src + "\n" + res + "\n" + f"c{name} {node} 0 5f\n"


# The ring's four nodes: cell 1 (n1p, n1n) and cell 2 (n2p, n2n).
RING_NODES = ("n1p", "n1n", "n2p", "n2n")


def ring_kick(inst, vdd):
    """Start the ring from a differential state: the operating point of a
    symmetric ring is its metastable middle, which a noiseless transient
    never leaves. Cell 1 is set high on one side and low on the other."""
    return (f".ic v({inst}.n1p)={vdd:.4f} v({inst}.n1n)=0\n")


# The ring's inner wire estimates (cells/hipq_ring_wires.spice), used while
# the ring is simulated as a schematic, and the 20 fF wires between its
# outputs and hipq_qbuf, which no layout of the ring replaces.
RING_WIRES = ROOT / "cells" / "hipq_ring_wires.spice"
RING_OUTPUTS = ("ip", "in", "qp", "qn")


def subckt_body(netlist_text, name):
    """The lines of subcircuit `name` in a SPICE text, continuation lines
    joined ('+' lines appended to the line before), from its .subckt line to
    its .ends. Raises BenchError when it is missing or never closed."""
    joined = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())
    body = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        key = words[0].lower()
        if body is None:
            if key == ".subckt" and len(words) > 1 and words[1] == name:
                body = [line]
        else:
            body.append(line)
            if key == ".ends":
                return body
    if body is None:
        raise BenchError(f"no subcircuit {name}")
    raise BenchError(f"subcircuit {name} has no .ends")


def ring_is_extracted(netlist_path):
    """True when the netlist's hipq_ring carries capacitor elements: its
    schematic holds none (no ideal element is drawn into it), and an
    extraction of its layout carries its wiring as capacitors."""
    try:
        text = Path(netlist_path).read_text(errors="replace")
    except OSError as exc:
        raise BenchError(f"cannot read {netlist_path}: {exc}") from exc
    body = subckt_body(text, "hipq_ring")
    return any(line[:1] in ("c", "C") for line in body[1:-1])


def wire_ports(path=RING_WIRES):
    """The ports of hipq_ring_wires: vss, then the ring's inner nets."""
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise BenchError(f"cannot read {path}: {exc}") from exc
    ports = subckt_body(text, "hipq_ring_wires")[0].split()[2:]
    if not ports or ports[0] != "vss" or len(set(ports)) != len(ports):
        raise BenchError(f"{path}: hipq_ring_wires must list vss first and each net once")
    return ports


def ring_wires(inst, netlist_path, vss="0", tag=None):
    """The deck lines that put the ring's inner wire estimates on instance
    `inst` (a hierarchical path such as 'xring' or 'xa.xring'), or nothing
    when the netlist's ring is extracted. vss: the bench's node at the
    ring's vss."""
    if ring_is_extracted(netlist_path):
        return ""
    tag = tag or inst.replace(".", "_")
    nodes = [vss] + [f"{inst}.{p}" for p in wire_ports()[1:]]
    return (f".include {RING_WIRES}\n"
            f"xwires_{tag} " + " ".join(nodes) + " hipq_ring_wires\n")


def ring_out_wires(prefix="", vss="0"):
    """20 fF of estimated wire from each ring output to hipq_qbuf's input
    (HIPQ architecture, Blocks: 20 fF between blocks). prefix: the nets'
    hierarchical prefix ('' at the bench's top)."""
    return "".join(f"cwr_{p} {prefix}{p} {vss} 20f\n" for p in RING_OUTPUTS)


# The divider's clock input, where a bench does not put the divider itself.
DIV_INPUT = (
    "* the divider's clock input: a kit inverter, 1/2 um\n"
    "xdn cdl cdiv 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    "xdp cdl cdiv vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58\n"
    "ccdl cdl 0 3f\n")


def ring_loaded(netlist_path, div_input=True):
    """hipq_ring (instance xring, supply vdda, control vcp/vcn, band[4:0])
    loaded as the loop loads it: hipq_qbuf (xqbuf) behind 20 fF of wire on
    each output, the ring's inner wire estimates while it is a schematic,
    the divider's clock input (a kit inverter) unless div_input is False
    (the bench then puts its own load on cdiv), and the lane loads on
    every phase."""
    d = ("xring vdda 0 vcp vcn band[4] band[3] band[2] band[1] band[0] ip in qp qn hipq_ring\n"
         "xqbuf vdda 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf\n")
    if div_input:
        d += DIV_INPUT
    d += ring_out_wires()
    d += ring_wires("xring", netlist_path)
    for ph in PHASES:
        d += lane_loads(ph, ph)
    return d
