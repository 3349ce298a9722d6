"""The real-number model's fit reader and harness (model/, benches/sv/hipq_tb.sv).

Each test writes its own small fit (two bands around 800 MHz, values typed
from doc/, no fitted corner), compiles the model with the harness and the
logic as doc/model.md gives, and runs one case:
- a known answer: the step case's first fb - ref equals the asked +pe_ns
  within 5 ps, and its sign follows the step's sign;
- a missing fit, an unknown key, an unparsed line, a band with one point and
  a missing key must each stop the run with a non-zero exit;
- the tie case's vctl(t) follows hipq.tie's two-node equations for the
  fitted tie resistances within 1 mV, with each tie's sign, through the
  fit's sequence and the sequencer's run; a tie resistance that is not
  positive, or the ladder's alone, and a garbled sequence stop the run.
"""
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from hipq import tie

ROOT = pathlib.Path(__file__).resolve().parent.parent

GOOD = """\
corner tt
vdd 1.8
r_ohm 29500
c1_f 26e-12
c2_f 0.891e-12
icp 2 28.82e-6 28.80e-6
leak -0.8 3.07e-7
leak 0.8 -3.07e-7
pfd_reset_s 2.2e-10
pfd_wide_s 4.1e-10
pfd_stuck_s 2.7e-9
div_delay_s 2.29e-10
bias_start_s 1.07e-7
pre_tau_s 2.0e-8
ring 21 -0.8 7.16e8
ring 21 0.0 7.727e8
ring 21 0.8 8.33e8
ring 22 -0.8 7.50e8
ring 22 0.8 8.73e8
"""


@pytest.fixture(scope="module")
def sim(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed")
    out = tmp_path_factory.mktemp("sim") / "sim.vvp"
    rtl = sorted(str(p.relative_to(ROOT)) for p in (ROOT / "rtl").glob("*.sv"))
    cmd = ["iverilog", "-g2012", "-o", str(out), "-f", "model/model.f", *rtl,
           "benches/sv/hipq_tb.sv"]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def run(sim, fit_text, tmp_path, *args):
    fit = tmp_path / "t.fit"
    if fit_text is not None:
        fit.write_text(fit_text)
    cmd = ["vvp", "-n", str(sim), f"+fit={fit}", *args]
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(text):
    out = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith(("#", "FAIL")):
            k, v = line.split(" = ", 1)
            out[k.strip()] = float(v)
    return out


@pytest.mark.parametrize("pe_ns", [1.0, -0.5])
def test_step_first_edge_is_the_asked_error(sim, tmp_path, pe_ns):
    trace = tmp_path / "trace.txt"
    r = run(sim, GOOD, tmp_path, "+case=step", "+n=16", "+band=21", "+vctl=0.3",
            f"+pe_ns={pe_ns}", "+df_ppm=0", f"+trace={trace}")
    assert r.returncode == 0, r.stdout + r.stderr
    f = figures(r.stdout)
    assert abs(f["step_pe_first_ps"] - 1000.0 * pe_ns) < 5.0
    rows = [line.split() for line in trace.read_text().splitlines()]
    assert len(rows) == 101
    first = float(rows[0][2])
    assert abs(first - pe_ns * 1e-9) < 5e-12
    # the loop pulls the error toward its static offset, not away
    assert abs(float(rows[-1][2])) < abs(first) / 2


def test_missing_fit_stops(sim, tmp_path):
    r = run(sim, None, tmp_path, "+case=step")
    assert r.returncode != 0


@pytest.mark.parametrize("bad", [
    GOOD + "gain 3\n",                                  # unknown key
    GOOD.replace("r_ohm 29500", "r_ohm 29.5k"),         # unparsed value
    GOOD.replace("c1_f 26e-12", "c1_f 26e-12 1e-12"),   # a value too many
    GOOD + "ring 5 0.0 3.0e8\n",                        # a band with one point
    GOOD.replace("pfd_wide_s 4.1e-10\n", ""),           # a key missing
    GOOD + "vdd 1.8\n",                                 # a key twice
    GOOD.replace("ring 22 0.8 8.73e8", "ring 22 -0.9 8.73e8"),  # vctl not rising
])
def test_garbled_fit_stops(sim, tmp_path, bad):
    r = run(sim, bad, tmp_path, "+case=step", "+band=21")
    assert r.returncode != 0, r.stdout


TIES = "pre_v 0.757\npre_r_ohm 3000\npre_rz_ohm 600\npre_rl_ohm 1100\n"


def test_tie_case_follows_the_two_node_equations(sim, tmp_path):
    trace = tmp_path / "tie.txt"
    r = run(sim, GOOD + TIES, tmp_path, "+case=tie", "+band=21", f"+trace={trace}",
            f"+t0_ns={tie.T0 * 1e9}", f"+hold_ns={tie.HOLD * 1e9}")
    assert r.returncode == 0, r.stdout + r.stderr
    t, v = tie.read_trace(trace)
    assert t[-1] == pytest.approx(tie.T_END, abs=1e-9)
    want = np.zeros_like(t)
    state = np.zeros(2)
    seq = tie.SEQUENCE
    for k, (pre, ts) in enumerate(seq):
        te = seq[k + 1][1] if k + 1 < len(seq) else t[-1] + 1e-9
        m = (t >= ts) & (t < te)
        level = tie.LEVEL[pre] * 0.757
        rl = 1100.0 if level else 0.0
        args = (29500.0, 26e-12, 0.891e-12, 3000.0, 600.0, rl)
        want[m] = tie.response(t[m] - ts, state, level, *args)[0]
        state = tie.response([te - ts], state, level, *args)[:, 0]
    assert np.max(np.abs(v - want)) < 1e-3
    # 11 holds vctl at -pre_v, 10 at +pre_v
    assert v[np.searchsorted(t, tie.T0 + tie.HOLD - 10e-9)] == pytest.approx(-0.757, abs=1e-3)
    assert v[np.searchsorted(t, tie.T0 + 2 * tie.HOLD - 10e-9)] == pytest.approx(0.757, abs=1e-3)


def test_tie_case_runs_the_sequencers_run(sim, tmp_path):
    trace = tmp_path / "tie.txt"
    r = run(sim, GOOD + TIES, tmp_path, "+case=tie", "+band=21", f"+trace={trace}",
            f"+seq={tie.seq_arg(tie.CHECK_RUN)}", f"+pre={tie.CHECK_RUN[0][0]}",
            f"+vctl={tie.V_START}", f"+t_end_ns={tie.RUN_END * 1e9:.3f}")
    assert r.returncode == 0, r.stdout + r.stderr
    t, v = tie.read_trace(trace)
    assert t[-1] == pytest.approx(tie.RUN_END, abs=1e-9)
    want = tie.run_sequence(t, tie.CHECK_RUN, (tie.V_START, tie.V_START), 0.757,
                            29500.0, 26e-12, 0.891e-12, (3000.0, 600.0, 1100.0))[0]
    # the hold leak (none in this fit) is all that the two leave apart
    assert np.max(np.abs(v - want)) < 1e-3
    # held at -pre_v, left there with the ties open, then 0 under the search's 01
    assert v[np.searchsorted(t, 0.45e-6)] == pytest.approx(-0.757, abs=1e-3)
    assert v[np.searchsorted(t, 1.4e-6)] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("args", [
    ["+seq=01@300,11@200", "+pre=00", "+t_end_ns=1000"],     # times falling
    ["+seq=01@300,1x@400", "+pre=00", "+t_end_ns=1000"],     # no such pre
    ["+seq=01@300,11@4e2", "+pre=00", "+t_end_ns=1000"],     # not plain ns
    ["+seq=01@300,,11@500", "+pre=00", "+t_end_ns=1000"],    # an empty change
    ["+seq=01@", "+pre=00", "+t_end_ns=1000"],               # no time
    ["+seq=01@300", "+t_end_ns=1000"],                       # no start
    ["+seq=01@300", "+pre=00"],                              # no end
    ["+seq=01@300", "+pre=00", "+t_end_ns=200"],             # ends before a change
])
def test_garbled_tie_sequence_stops(sim, tmp_path, args):
    r = run(sim, GOOD + TIES, tmp_path, "+case=tie", "+band=21",
            f"+trace={tmp_path / 'tie.txt'}", *args)
    assert r.returncode != 0, r.stdout


@pytest.mark.parametrize("bad", [
    GOOD + TIES.replace("pre_rz_ohm 600", "pre_rz_ohm -600"),
    GOOD + TIES.replace("pre_rl_ohm 1100", "pre_rl_ohm 0"),
    GOOD + "pre_rl_ohm 1100\n",
    GOOD + TIES + "pre_rz_ohm 600\n",
])
def test_garbled_tie_fit_stops(sim, tmp_path, bad):
    r = run(sim, bad, tmp_path, "+case=tie", "+band=21", f"+trace={tmp_path / 'tie.txt'}")
    assert r.returncode != 0, r.stdout
