"""The ring bench's device count and its control and strength devices,
read from the netlist that is simulated (hipq.ringmath)."""
import pytest

from hipq.ringmath import RingMathError, device_count, gated_devices, overdrive

NET = """\
** a small cell in the form xschem writes
.subckt hipq_ring vdda vss vcp vcn a b
XM1 a vcp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=3 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=2 m=2
XM2 b vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 mult=1 m=1
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=4 m=4
XR1 a vdda vss sky130_fd_pr__res_high_po_0p69 L=7.4 mult=1 m=1
C1 a vss 3f
.ends
.subckt other x y
XM9 x y x x sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=8 m=8
.ends
"""


def test_count_known_answer():
    # 2 x 3 fingers + 1 + a MIM of m = 4 + a resistor; the wire capacitor
    # and the other cell's devices are not counted
    assert device_count(NET) == 6 + 1 + 4 + 1


def test_count_catches_a_doubled_multiplicity():
    doubled = NET.replace("XM2 b vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 mult=1 m=1",
                          "XM2 b vbp vdda vdda sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=2 mult=1 m=1")
    assert device_count(doubled) == 13


def test_count_uses_mult_where_m_is_absent():
    assert device_count(NET.replace("MF=4 m=4", "mult=3")) == 6 + 1 + 3 + 1


def test_count_of_the_other_cell():
    assert device_count(NET, cell="other") == 64


def test_count_rejects_garbled_input():
    for bad in ("", "* nothing\n", NET.replace(".subckt hipq_ring", ".subckt hipq_rung"),
                NET.replace("m=4", "m=four"), NET.replace("nf=3", "nf=0"),
                NET.replace("nf=3", "nf=1.5"),
                NET.replace("C1 a vss 3f", "R1 a vss 1k"),
                NET.replace("XR1 a vdda vss sky130_fd_pr__res_high_po_0p69", "XR1 a vdda vss other"),
                NET.split(".ends")[0]):
        with pytest.raises(RingMathError):
            device_count(bad)


def test_gated_devices():
    assert gated_devices(NET, ("vcp", "vcn", "vbp")) == [
        ("XM1", "sky130_fd_pr__nfet_01v8"), ("XM2", "sky130_fd_pr__pfet_01v8_lvt")]
    assert gated_devices(NET, ("vcn",)) == []


def test_overdrive_either_polarity():
    assert overdrive(0.9, 0.5) == pytest.approx(0.4)
    # a pfet: negative vgs, its threshold reported either way
    assert overdrive(-0.55, -0.38) == pytest.approx(0.17)
    assert overdrive(-0.55, 0.38) == pytest.approx(0.17)
    # below threshold: negative overdrive, never clipped
    assert overdrive(0.3, 0.5) == pytest.approx(-0.2)
    for bad in (("x", 0.4), (float("nan"), 0.4), (0.4, None)):
        with pytest.raises((RingMathError, TypeError, ValueError)):
            overdrive(*bad)
