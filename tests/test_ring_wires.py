"""The ring's wire estimates in the benches (hipq.benchlib): the inner
estimates go on the ring's hierarchical nodes while it is a schematic and
are left out once its netlist is extracted; the four output wires always."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from hipq import benchlib as bl  # noqa: E402

SCHEMATIC = """\
* cells
.subckt hipq_qbuf vddd vss ip in qp qn ck0 ck90 ck180 ck270 cdiv
c1 ck0 vss 20f
.ends
.subckt hipq_ring vdda vss vcp vcn band[4] band[3] band[2] band[1] band[0]
+ ip in qp qn
XM1 n1p n2n sp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=3.2 nf=1 m=1
XC1 n1p c1p_0 sky130_fd_pr__cap_mim_m3_1 W=1.41 L=1.41 MF=1 m=1
.ends
"""
EXTRACTED = SCHEMATIC.replace("XC1 n1p", "C0 n1p vss 1.5f\nXC1 n1p")


def write(tmp_path, text, name="cells.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_schematic_is_not_extracted(tmp_path):
    # a capacitor in another cell (qbuf's) must not count for the ring
    assert bl.ring_is_extracted(write(tmp_path, SCHEMATIC)) is False


def test_extracted_is_seen(tmp_path):
    assert bl.ring_is_extracted(write(tmp_path, EXTRACTED)) is True


def test_missing_ring_or_file_fails(tmp_path):
    with pytest.raises(bl.BenchError):
        bl.ring_is_extracted(write(tmp_path, SCHEMATIC.replace("hipq_ring", "other")))
    with pytest.raises(bl.BenchError):
        bl.ring_is_extracted(tmp_path / "absent.spice")
    with pytest.raises(bl.BenchError):
        bl.ring_is_extracted(write(tmp_path, SCHEMATIC.rsplit(".ends", 1)[0]))


def test_continuation_lines_join():
    body = bl.subckt_body(SCHEMATIC, "hipq_ring")
    assert body[0].split()[-4:] == ["ip", "in", "qp", "qn"]
    assert body[-1] == ".ends"


def test_wire_ports_of_the_project_file():
    ports = bl.wire_ports()
    assert ports[0] == "vss"
    assert {"n1p", "n1n", "n2p", "n2n"} <= set(ports)
    # the outputs' wires are between blocks, not in this file
    assert not set(bl.RING_OUTPUTS) & set(ports)


def test_wire_ports_refuse_garbled(tmp_path):
    bad = write(tmp_path, ".subckt hipq_ring_wires n1p vss\nc1 n1p vss 8f\n.ends\n", "w.spice")
    with pytest.raises(bl.BenchError):
        bl.wire_ports(bad)
    dup = write(tmp_path, ".subckt hipq_ring_wires vss n1p n1p\n.ends\n", "d.spice")
    with pytest.raises(bl.BenchError):
        bl.wire_ports(dup)


def test_ring_wires_on_hierarchical_nodes(tmp_path):
    lines = bl.ring_wires("xa.xring", write(tmp_path, SCHEMATIC), vss="gnd")
    inst = [ln for ln in lines.splitlines() if ln.startswith("xwires_")][0].split()
    assert inst[0] == "xwires_xa_xring"
    assert inst[1] == "gnd"
    assert inst[-1] == "hipq_ring_wires"
    assert inst[2:-1] == [f"xa.xring.{p}" for p in bl.wire_ports()[1:]]
    assert ".include" in lines


def test_ring_wires_left_out_when_extracted(tmp_path):
    assert bl.ring_wires("xring", write(tmp_path, EXTRACTED)) == ""


def test_out_wires_are_20ff_on_each_output():
    text = bl.ring_out_wires(prefix="xa.")
    rows = [ln.split() for ln in text.splitlines()]
    assert [r[1] for r in rows] == ["xa.ip", "xa.in", "xa.qp", "xa.qn"]
    assert all(r[2] == "0" and r[3] == "20f" for r in rows)
