"""The quad bench's deck (benches/quad.py): the circuit every process of a
sample reads, the band and control settings, and the edges it reads back."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hipq import benchlib as bl
from hipq.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("quad_bench", ROOT / "benches" / "quad.py")
quad = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(quad)

RING = """\
.subckt hipq_ring vdda vss vcp vcn band[4] band[3] band[2] band[1] band[0] ip in qp qn
XM1 ip n1n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
"""


@pytest.fixture
def corner(tmp_path):
    net = tmp_path / "cells.spice"
    net.write_text(RING)
    head = tmp_path / "header.spice"
    head.write_text("* header\n")
    return {"header": str(head), "netlist": str(net), "dir": tmp_path, "vdd": 1.8,
            "name": "tt", "temp": 25.0}


def test_circuit_carries_the_loads_wires_and_kick(corner):
    d = quad.circuit(corner)
    for ph in bl.PHASES:
        mims = [ln for ln in d.splitlines()
                if ln.startswith(f"xcl_{ph}_") and "cap_mim_m3_1" in ln]
        assert len(mims) == 4, ph               # 4 x 200 fF on every phase
        assert f"cw_{ph} {ph} 0 20f" in d
    for p in ("ip", "in", "qp", "qn"):          # wire to qbuf on every ring output
        assert f"cwr_{p} {p} 0 20f" in d
    assert "hipq_ring_wires" in d               # the ring's inner wire estimates
    assert ".ic v(xring.n1p)=1.8000 v(xring.n1n)=0" in d
    assert "xqbuf vdda 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf" in d
    assert "res_high_po" in d and ".temp" not in d


def test_circuit_has_no_runs_and_runs_carry_their_settings(corner):
    # the circuit is read once by the sample's session: no analysis of its own
    d = quad.circuit(corner)
    assert ".control" not in d and "tran" not in d
    lines = quad.run_lines(corner, "a", 22, 0.1, 14e-9, 29e-9, 12.5e-12)
    assert lines[:5] == quad.settings(22, 0.1, 1.8)[:5]
    assert "alter vvcp dc=0.95000" in lines and "alter vvcn dc=0.85000" in lines
    assert "tran 1.25e-11 2.9e-08 1.4e-08 1.25e-11" in lines
    wr = [ln for ln in lines if ln.startswith("wrdata")]
    assert wr == [f"wrdata {corner['dir']}/a.txt " + " ".join(f"v({p})" for p in quad.SAVED)]
    assert lines[-1] == "destroy all"


def test_settings_band_bits_and_control_polarity():
    s = quad.settings(22, 0.2, 1.8)             # 22 = 10110
    levels = {ln.split()[1]: float(ln.split("=")[1]) for ln in s if "vband" in ln}
    assert [levels[f"vband{b}"] for b in range(5)] == [0.0, 1.8, 1.8, 0.0, 1.8]
    assert "alter vvcp dc=1.00000" in s and "alter vvcn dc=0.80000" in s
    s = quad.settings(1, -0.4, 1.8)
    assert "alter vvcp dc=0.70000" in s and "alter vvcn dc=1.10000" in s
    with pytest.raises(bl.BenchError):
        quad.settings(3, 0.85, 1.8)


def _write(path, t, phases):
    rows = [" time v(ck0) v(ck90) v(ck180) v(ck270)"]
    rows += [f" {x:.6e} " + " ".join(f"{v:.6f}" for v in vals) for x, *vals in zip(t, *phases)]
    path.write_text("\n".join(rows) + "\n")


def test_edges_read_back_in_phase_order(corner):
    t = np.linspace(0, 10e-9, 4001)
    f = 800e6
    phases = [0.9 + 0.9 * np.sin(2 * np.pi * (f * t - k / 4) - 0.3) for k in range(4)]
    _write(corner["dir"] / "run.txt", t, phases)
    e = quad.edges(corner, "run")
    assert len(e) == 4
    # each phase's first rising crossing lags the one before by a quarter period
    assert e[1][0] - e[0][0] == pytest.approx(0.25 / f, rel=1e-3)
    assert e[3][0] - e[2][0] == pytest.approx(0.25 / f, rel=1e-3)
    # the measurement run's reading: the same edges, refined on cubics
    c = quad.edges(corner, "run", interpolate=quad.ms.crossings_cubic)
    assert c[1][0] - c[0][0] == pytest.approx(0.25 / f, rel=1e-4)
    assert c[2][0] - e[2][0] == pytest.approx(0.0, abs=1e-13)


def test_edges_of_a_missing_or_garbled_file_fail(corner):
    with pytest.raises(MeasureError):
        quad.edges(corner, "absent")
    (corner["dir"] / "bad.txt").write_text(" time v(ck0)\n 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        quad.edges(corner, "bad")
