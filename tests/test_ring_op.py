"""The ring bench's overdrive reading (benches/ring.py read_op and
build_op): every control and strength device at every point, once."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402
from hipq import benchlib as bl  # noqa: E402

DEVS = [("XMCA", "sky130_fd_pr__pfet_01v8_lvt"), ("XMPR", "sky130_fd_pr__pfet_01v8_lvt")]


def log_text(skip=None, extra=""):
    lines = ["Circuit: ring op", "opv junk"]
    for b in ring.OP_BANDS:
        for v in ring.OP_VCTL:
            for d, _ in DEVS:
                if (b, v, d) == skip:
                    continue
                # ngspice folds the type in: a conducting pfet named the
                # usual way reads vgs > 0, vds > 0; XMPR's overdrive
                # 0.20 - 0.01 x band
                vgs = 0.95 if d == "XMCA" else 0.38 + 0.20 - 0.01 * b
                lines.append(f"opv {b} {v:+.1f} {d} {vgs:.2f} 0.6 0.38")
    return "\n".join(lines) + "\n" + extra


def test_read_op_known_answer():
    vov = ring.read_op(log_text(), DEVS)
    assert len(vov) == len(ring.OP_BANDS) * len(ring.OP_VCTL) * len(DEVS)
    assert vov[(0, -0.8, "XMCA")] == pytest.approx(0.57)
    # the least: XMPR at band 31 (0.20 - 0.31 = -0.11), in both orders of reading
    worst = min(vov, key=vov.get)
    assert worst[2] == "XMPR" and worst[0] == 31
    assert vov[worst] == pytest.approx(-0.11)
    rev = ring.read_op("\n".join(reversed(log_text().splitlines())), DEVS)
    assert rev == vov


def test_read_op_missing_or_doubled_fails():
    with pytest.raises(bl.BenchError):
        ring.read_op(log_text(skip=(31, 0.8, "XMPR")), DEVS)
    with pytest.raises(bl.BenchError):
        ring.read_op(log_text(extra="opv 0 -0.8 XMCA 0.9 0.6 0.38\n"), DEVS)
    with pytest.raises(bl.BenchError):
        ring.read_op("", DEVS)
    with pytest.raises((ValueError, bl.BenchError)):
        ring.read_op(log_text().replace(
            "opv 0 -0.8 XMCA 0.95 0.6 0.38", "opv 0 -0.8 XMCA x 0.6 0.38"), DEVS)
    with pytest.raises(bl.BenchError):
        ring.read_op(log_text(extra="opv 0 -0.8 XMZZ 0.9 0.6 0.38\n"), DEVS)


def test_build_op_names_each_device_at_each_point(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(".subckt hipq_ring vdda vss vcp vcn band[4] band[3] band[2] band[1] band[0] "
                   "ip in qp qn\nXM1 n1p n2n sp vdda sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 m=1\n"
                   ".ends\n")
    c = {"vdd": 1.8, "name": "tt", "header": "h.spice", "netlist": str(net), "dir": tmp_path}
    deck = ring.build_op(c, DEVS)
    assert deck.count(" op\n") + deck.count("\nop\n") == len(ring.OP_BANDS) * len(ring.OP_VCTL)
    assert "@m.xring.xmca.msky130_fd_pr__pfet_01v8_lvt[vgs]" in deck
    assert "@m.xring.xmpr.msky130_fd_pr__pfet_01v8_lvt[vth]" in deck
    # the window's ends on the supply's midpoint
    assert "alter vvcp dc=0.5000" in deck and "alter vvcn dc=1.3000" in deck
    assert "alter vvcp dc=1.3000" in deck and "alter vvcn dc=0.5000" in deck


def test_read_op_extracted_swapped_source():
    """An extraction that names a pfet diode's source vbp and its drain vdda
    (ngspice reads vgs = 0, vds = -0.58 with the type folded in): the
    overdrive comes from the terminal that acts as the source,
    0.58 - 0.38 = 0.20, not -0.38; an nfet the same way."""
    text = log_text().replace("opv 0 -0.8 XMPR 0.58 0.6 0.38",
                              "opv 0 -0.8 XMPR 0.00 -0.58 0.38")
    assert text != log_text()
    vov = ring.read_op(text, DEVS)
    assert vov[(0, -0.8, "XMPR")] == pytest.approx(0.20)
    n = [("XMN", "sky130_fd_pr__nfet_01v8")]
    lines = [f"opv {b} {v:+.1f} XMN 0.0 -0.9 0.45" for b in ring.OP_BANDS for v in ring.OP_VCTL]
    vn = ring.read_op("\n".join(lines), n)
    assert vn[(0, -0.8, "XMN")] == pytest.approx(0.45)
    # a normally named nfet: vds > 0 keeps vgs
    lines = [f"opv {b} {v:+.1f} XMN 0.9 0.3 0.45" for b in ring.OP_BANDS for v in ring.OP_VCTL]
    assert ring.read_op("\n".join(lines), n)[(31, 0.8, "XMN")] == pytest.approx(0.45)
