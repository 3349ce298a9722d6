"""The ring's wire estimates load exactly its inner nets: every net of the
netlisted schematic that is not a port carries one estimate in
cells/hipq_ring_wires.spice, and the file names no net the ring lacks
(HIPQ design review, P5). Reads the netlist that `make cells` writes."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hipq import benchlib as bl  # noqa: E402
from hipq import ringmath as rm  # noqa: E402

NETLIST = ROOT / "build" / "cells" / "hipq_ring.spice"
PORTS = {"vdda", "vss", "vcp", "vcn", "band[4]", "band[3]", "band[2]", "band[1]", "band[0]",
         "ip", "in", "qp", "qn"}


def inner_nets(text):
    nets = {n for _name, nodes, _model, _p in rm.subckt_devices(text, "hipq_ring") for n in nodes}
    return nets - PORTS


def test_wires_load_every_inner_net_once():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: run `make cells` first")
    inner = inner_nets(NETLIST.read_text())
    ports = bl.wire_ports()[1:]
    assert len(ports) == len(set(ports))
    assert set(ports) == inner, (sorted(inner - set(ports)), sorted(set(ports) - inner))
    # the benches probe the core's four nodes by name
    assert {"n1p", "n1n", "n2p", "n2n"} <= inner


def test_inner_nets_known_answer():
    text = """.subckt hipq_ring vdda vss vcp vcn band[4] band[3] band[2] band[1] band[0] ip in qp qn
XM1 n1p n2n sp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1
XM2 ip n1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 m=1
XC1 n1p c1p_0 sky130_fd_pr__cap_mim_m3_1 W=1.55 L=1.55 MF=1 m=1
.ends
"""
    assert inner_nets(text) == {"n1p", "n2n", "sp", "n1n", "c1p_0"}
