"""The ring bench's own measurement of each point (benches/ring.py): the
frequency in a window of ck0, its schedule checks, and the timeline that
places the windows; on small waveforms written here."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402
from hipq import benchlib as bl  # noqa: E402
from hipq import measure as ms  # noqa: E402


def _square(path, f, t_end, dt, t_on=0.0, vdd=1.8):
    """A 0/vdd square wave at f from t_on (flat low before), in wrdata form."""
    t = np.arange(0.0, t_end + dt / 2, dt)
    v = np.where((t >= t_on) & (((t - t_on) * f) % 1.0 < 0.5), vdd, 0.0)
    rows = "\n".join(f"{a:.6e} {b:.6e}" for a, b in zip(t, v))
    path.write_text("time v(ck0)\n" + rows + "\n")


def _c(tmp_path):
    return {"dir": tmp_path, "vdd": 1.8}


def test_measure_known_answer(tmp_path):
    # 500 MHz, 1 ps steps: the window's frequency, not twice or half of it
    _square(tmp_path / "p.txt", 500e6, 20e-9, 1e-12)
    f = ring.measure_point(_c(tmp_path), "p", 1e-12, 2e-9, 12e-9)
    assert f == pytest.approx(500e6, rel=1e-3)


def test_measure_window_not_whole_run(tmp_path):
    # 400 MHz until 12 ns, then 800 MHz: each window reads its own
    t = np.arange(0.0, 20e-9, 1e-12)
    ph = np.where(t < 12e-9, t * 400e6, 4.8 + (t - 12e-9) * 800e6)
    v = np.where(ph % 1.0 < 0.5, 1.8, 0.0)
    (tmp_path / "p.txt").write_text("time v(ck0)\n" + "\n".join(
        f"{a:.6e} {b:.6e}" for a, b in zip(t, v)) + "\n")
    c = _c(tmp_path)
    assert ring.measure_point(c, "p", 1e-12, 0.5e-9, 11.9e-9) == pytest.approx(400e6, rel=1e-3)
    assert ring.measure_point(c, "p", 1e-12, 12.5e-9, 19.9e-9) == pytest.approx(800e6, rel=1e-3)


def test_measure_no_oscillation_is_none(tmp_path):
    _square(tmp_path / "p.txt", 500e6, 20e-9, 1e-12, t_on=30e-9)     # flat throughout
    assert ring.measure_point(_c(tmp_path), "p", 1e-12, 2e-9, 12e-9) is None


def test_measure_off_schedule(tmp_path):
    _square(tmp_path / "p.txt", 500e6, 20e-9, 1e-12)
    c = _c(tmp_path)
    # 500 MHz needs steps of 40 ps or less for 50 a cycle: 50 ps is too long
    with pytest.raises(ring.OffSchedule):
        ring.measure_point(c, "p", 50e-12, 2e-9, 12e-9)
    # a window of MIN_CYCLES - 0.5 cycles holds too few rising edges: too
    # slow for its schedule, not a stall
    short = 2.1e-9 + (ring.MIN_CYCLES - 0.5) / 500e6
    with pytest.raises(ring.OffSchedule):
        ring.measure_point(c, "p", 1e-12, 2.1e-9, short)
    # a ring at a quarter of its schedule still crosses: off schedule, not a stall
    with pytest.raises(ring.OffSchedule):
        ring.measure_point(c, "p", 1e-12, 2.1e-9, 2.1e-9 + 0.3 / 500e6 * 4)


def test_start_checks(tmp_path):
    c = _c(tmp_path)
    # started at 6 ns: a window from 7 ns holds it; one from 3 ns does not
    # hold MIN_CYCLES cycles, and reads as no start rather than off schedule
    _square(tmp_path / "p.txt", 500e6, 20e-9, 1e-12, t_on=6e-9)
    assert ring.measure_point(c, "p", 1e-12, 7e-9, 17e-9, True) == pytest.approx(500e6, rel=1e-3)
    assert ring.measure_point(c, "p", 1e-12, 3e-9, 3e-9 + 4.4 / 500e6, True) is None
    # too fast for its steps: returned as measured (it fails the 5 % check)
    assert ring.measure_point(c, "p", 50e-12, 7e-9, 17e-9, True) == pytest.approx(500e6, rel=1e-3)
    # never started
    _square(tmp_path / "q.txt", 500e6, 20e-9, 1e-12, t_on=30e-9)
    assert ring.measure_point(c, "q", 1e-12, 7e-9, 17e-9, True) is None


def test_measure_missing_or_short_run(tmp_path):
    c = _c(tmp_path)
    with pytest.raises(ms.MeasureError):
        ring.measure_point(c, "absent", 1e-12, 2e-9, 12e-9)
    (tmp_path / "g.txt").write_text("time v(ck0)\n0 0\n1e-12 x\n")
    with pytest.raises(ms.MeasureError):
        ring.measure_point(c, "g", 1e-12, 2e-9, 12e-9)
    _square(tmp_path / "s.txt", 500e6, 10e-9, 1e-12)                 # ends before the window
    with pytest.raises(bl.BenchError):
        ring.measure_point(c, "s", 1e-12, 2e-9, 12e-9)


def test_timeline_places_every_point():
    f0, vdd = 500e6, 1.8
    tmax, tstop, win, pp, pn = ring.timeline(f0, vdd, ring.ORDER, 1.1, 1.1)
    assert [w[0] for w in win] == list(ring.ORDER)
    assert win[0][1] == pytest.approx(ring.DRIFT)
    for (v, t1, t2), (_, n1, _) in zip(win, win[1:] + [(None, tstop, None)]):
        f_lo = f0 * ring.GAIN[v] / 1.1
        assert t2 - t1 == pytest.approx(ring.CYCLES / f_lo)
        assert n1 >= t2
    assert tstop == pytest.approx(win[-1][2])
    # 50 steps a cycle at 1.1 x the fastest point's estimate
    assert tmax == pytest.approx(1 / (50 * 1.1 * f0 * max(ring.GAIN.values())))
    for pts in (pp, pn):
        ts = [t for t, _ in pts]
        assert all(b > a for a, b in zip(ts, ts[1:]))
        assert len(pts) == 1 + 2 * (len(ring.ORDER) - 1)
    # each window sits after its own control step: vcp - vcn there is the point's vctl
    for v, t1, _ in win:
        p = np.interp(t1, *zip(*pp))
        n = np.interp(t1, *zip(*pn))
        want = {-1.8: -vdd, 1.8: vdd}.get(v, v)
        assert p - n == pytest.approx(want)


def test_timeline_skip_first():
    _, _, win, pp, _ = ring.timeline(500e6, 1.8, ring.ORDER, 1.1, 1.1, skip_first=True)
    assert [w[0] for w in win] == list(ring.ORDER[1:])
    assert len(pp) == 1 + 2 * (len(ring.ORDER) - 1)


def test_schedule_estimate_ends():
    assert ring.geometric(0, 300e6, 1200e6) == pytest.approx(300e6)
    assert ring.geometric(31, 300e6, 1200e6) == pytest.approx(1200e6)
    mid = 300e6 * 2 * (1 - ring.BOW)
    assert ring.geometric(15.5, 300e6, 1200e6) == pytest.approx(mid)
    assert ring.vc_pair(-1.8, 1.71) == (0.0, 1.71)
    assert ring.vc_pair(1.8, 1.71) == (1.71, 0.0)
    assert ring.vc_pair(0.4, 1.8) == pytest.approx((1.1, 0.7))


def test_holds_inside_the_window_and_at_the_rails():
    # a slow point: its cycle (1 / 100 MHz = 10 ns) is longer than T_CTL
    assert ring.hold(0.4, 100e6) == pytest.approx(max(ring.SETTLE / 100e6, ring.T_CTL))
    assert ring.hold(0.4, 100e6) == pytest.approx(10e-9)
    # a fast one waits T_CTL, not a cycle plus T_CTL
    assert ring.hold(-0.4, 1e9) == pytest.approx(ring.T_CTL)
    # the rails keep a cycle and T_RAIL
    assert ring.hold(1.8, 1e9) == pytest.approx(1e-9 + ring.T_RAIL)
    assert ring.hold(-1.8, 100e6) == pytest.approx(10e-9 + ring.T_RAIL)


def test_timeline_holds_known_answer():
    # 1 GHz at vctl = 0, margins 1: each window starts its hold after its ramp
    f0, vdd = 1e9, 1.8
    _, tstop, win, pp, _ = ring.timeline(f0, vdd, ring.ORDER, 1.0, 1.0, drift=5e-9)
    assert win[0][1] == pytest.approx(5e-9)
    ends = [t for t, _ in pp[2::2]]                 # each ramp's end
    for (v, t1, _), t_end in zip(win[1:], ends):
        assert t1 - t_end == pytest.approx(ring.hold(v, f0 * ring.GAIN[v]))
    # the sweep's first point waits DRIFT_SWEEP; calibration and bank keep DRIFT
    _, _, win2, _, _ = ring.timeline(f0, vdd, (0.0,), 1.8, 1.8)
    assert win2[0][1] == pytest.approx(ring.DRIFT)


def test_timeline_garbled_input():
    with pytest.raises(bl.BenchError):
        ring.timeline(500e6, 1.8, (0.0, 0.3), 1.1, 1.1)       # no schedule for 0.3 V
    with pytest.raises(bl.BenchError):
        ring.timeline(-500e6, 1.8, ring.ORDER, 1.1, 1.1)
    with pytest.raises(bl.BenchError):
        ring.timeline(500e6, 1.8, ring.ORDER, 1.1, 1.1, drift=-1e-9)
    with pytest.raises(bl.BenchError):
        ring.hold(0.4, 0.0)


def test_sweep_deck_uses_the_sweep_drift(tmp_path):
    c = {"dir": tmp_path, "vdd": 1.8, "header": "h.spice", "netlist": "n.spice",
         "name": "tt"}
    plan = {}
    ring.sweep_runs(c, (5,), lambda b: 500e6, ring.ORDER, 1.1, 1.1, plan,
                    drift=ring.DRIFT_SWEEP)
    assert plan[("sweep", 5, 0.0)][2] == pytest.approx(ring.DRIFT_SWEEP)
