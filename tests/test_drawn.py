"""The drawn bench's own measurement code (benches/drawn.py): the device
count from the simulated netlist, the extraction test, ck0's frequency and
the step check. Known answers, and inputs that must fail."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("drawn", ROOT / "benches" / "drawn.py")
drawn = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(drawn)

NET = """\
* a ring as a netlist writer might give it
.subckt hipq_ring vdda vss a b
XM1 a b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ m=2
XM2 a b vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=3 nf=3 m=1
XM3 a b vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 mult=4
XC1 a c sky130_fd_pr__cap_mim_m3_1 w=1.41 l=1.41 mf=1 m=1
XS1 a b vss leg m=2
C1 a vss 1.2f
R1 a c 10
.ends hipq_ring
.subckt leg x y z
XM1 x y z z sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1 m=3
XR1 x z z sky130_fd_pr__res_high_po_0p35 l=1
.ends leg
"""


def test_count_known_answer():
    # 2 (m) + 3 (nf) + 4 (mult) + 1 (MIM) + 2 x (3 + 1) through the leg = 18
    assert drawn.count_devices(NET) == 18


def test_count_each_finger_as_magic_writes_them():
    # Magic writes a two-finger device as two lines: two devices
    two = (".subckt hipq_ring a b\n"
           "X0 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
           "X1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
           "C0 a b 1f\n.ends\n")
    assert drawn.count_devices(two) == 2


def test_count_fails_on_missing_or_garbled():
    with pytest.raises(drawn.DrawnError):
        drawn.count_devices(".subckt other a\nX1 a a a a sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    with pytest.raises(drawn.DrawnError):
        drawn.count_devices(NET.replace("m=2\n", "m=two\n"))
    with pytest.raises(drawn.DrawnError):
        drawn.count_devices(NET.replace("nf=3", "nf=1.5"))
    with pytest.raises(drawn.DrawnError):      # never closed
        drawn.count_devices(NET.replace(".ends leg\n", ""))
    with pytest.raises(drawn.DrawnError):      # a subcircuit nobody defines
        drawn.count_devices(NET.replace("vss leg m=2", "vss nosuch m=2"))
    with pytest.raises(drawn.DrawnError):      # an ideal MOS model
        drawn.count_devices(NET.replace("C1 a vss 1.2f", "M9 a b vss vss nmos"))
    with pytest.raises(drawn.DrawnError):      # nothing to count
        drawn.count_devices(".subckt hipq_ring a\nC1 a 0 1f\n.ends\n")


def test_extracted_or_schematic():
    assert drawn.is_extracted(NET)
    bare = "\n".join(ln for ln in NET.splitlines() if not ln.startswith("C1"))
    assert not drawn.is_extracted(bare)
    assert "c" in drawn.nets_of(NET) and "vdda" in drawn.nets_of(NET)


def square(f, t_end, duty=0.3, vdd=1.8, dt=2e-12, t_switch=None, f2=None):
    """A clock of frequency f (then f2 after t_switch), with real edges."""
    t = np.arange(0.0, t_end, dt)
    if t_switch is None:
        phase = t * f
    else:
        phase = np.where(t < t_switch, t * f, t_switch * f + (t - t_switch) * f2)
    v = np.clip((duty - (phase % 1.0)) / 0.02, 0.0, 1.0) * vdd
    return t, v


def test_frequency_known_answer():
    t, v = square(812.5e6, 60e-9)
    assert drawn.frequency_mhz(t, v, 1.8) == pytest.approx(812.5, rel=1e-3)
    # a half-speed clock reads half
    t, v = square(406.25e6, 60e-9)
    assert drawn.frequency_mhz(t, v, 1.8) == pytest.approx(406.25, rel=1e-3)


def test_frequency_leaves_the_settling_out():
    # 1 GHz while settling, 450 MHz after: the figure is the settled one
    t, v = square(1e9, 80e-9, t_switch=14e-9, f2=450e6)
    assert drawn.frequency_mhz(t, v, 1.8) == pytest.approx(450.0, rel=2e-3)


def test_frequency_fails_without_oscillation():
    t = np.linspace(0, 40e-9, 4001)
    with pytest.raises(drawn.DrawnError):
        drawn.frequency_mhz(t, np.full_like(t, 1.8), 1.8)
    t, v = square(200e6, 40e-9)           # 5 cycles after 15 ns: too few
    with pytest.raises(drawn.DrawnError):
        drawn.frequency_mhz(t, v, 1.8)
    t, v = square(800e6, 40e-9)
    v[len(v) // 2] = np.nan
    with pytest.raises(drawn.DrawnError):
        drawn.frequency_mhz(t, v, 1.8)
    with pytest.raises(drawn.DrawnError):
        drawn.frequency_mhz(t, v, 0.0)


def test_step_check():
    drawn.check_steps(1000.0, 20e-12)          # 50 steps a cycle: enough
    with pytest.raises(drawn.DrawnError):
        drawn.check_steps(1000.0, 25e-12)      # 40 steps: too few
    with pytest.raises(drawn.DrawnError):
        drawn.check_steps(2000.0, 20e-12)


def test_bench_outside_signoff_fails_and_prints_nothing():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "drawn.py")],
                         env=env, capture_output=True, text=True)
    assert run.returncode == 1
    assert "=" not in run.stdout
