"""hipq.fit's ring points: one point's run read against its schedule
(read_point) and the schedule's estimates and margins (RingTable); on small
waveforms written here."""
import numpy as np
import pytest

from hipq import fit as ft


def _wave(path, f, t_end, dt=2e-12, vdd=1.8, t_on=0.0):
    """ck0 as a sine at f from t_on (flat at 0 before), in wrdata form."""
    t = np.append(np.arange(0.0, t_end - dt / 2, dt), float(f"{t_end:.6g}"))   # ends as the deck's tstop
    v = np.where(t >= t_on, vdd / 2 * (1 - np.cos(2 * np.pi * f * (t - t_on))), 0.0)
    path.write_text("time v(ck0)\n" + "\n".join(f"{a:.9e} {b:.6e}" for a, b in zip(t, v)) + "\n")


def test_schedule_known_answer():
    # 62.5 steps a cycle at the estimate, 2 cycles from the kick, then 5 + 1
    # for the window, both at the estimate / 1.05
    p = ft.RingPoint(20, 0.4, 500e6, down=1.05)
    tmax, tstop, tfrom = p.schedule()
    assert tmax == pytest.approx(32e-12)
    assert tfrom == pytest.approx(4.2e-9)
    assert tstop == pytest.approx(16.8e-9)
    assert p.tag == "r20_p400"


def test_read_point_known_answer(tmp_path):
    p = ft.RingPoint(20, 0.0, 500e6)
    _, tstop, _ = p.schedule()
    _wave(tmp_path / "p.txt", 497e6, tstop)
    assert ft.read_point(tmp_path / "p.txt", p, 1.8) == pytest.approx(497e6, rel=1e-4)


def test_read_point_too_slow_is_run_again(tmp_path):
    # 20 % under the estimate: too few cycles in the window, run again from
    # an estimate near the ring's frequency
    p = ft.RingPoint(20, 0.0, 500e6)
    _, tstop, _ = p.schedule()
    _wave(tmp_path / "p.txt", 400e6, tstop)
    again = ft.read_point(tmp_path / "p.txt", p, 1.8)
    assert isinstance(again, ft.RingPoint)
    assert (again.band, again.vctl) == (20, 0.0)
    assert again.f_est == pytest.approx(400e6, rel=0.02)
    assert again.down > 1.3


def test_read_point_too_fast_is_run_again(tmp_path):
    # 30 % over the estimate: coarser than 50 steps a cycle (the schedule
    # allows 25 %)
    p = ft.RingPoint(20, -0.8, 500e6)
    _, tstop, _ = p.schedule()
    _wave(tmp_path / "p.txt", 650e6, tstop)
    again = ft.read_point(tmp_path / "p.txt", p, 1.8)
    assert isinstance(again, ft.RingPoint)
    assert again.f_est == pytest.approx(650e6, rel=1e-4)
    # 20 % over it: read
    _wave(tmp_path / "p.txt", 600e6, tstop)
    assert ft.read_point(tmp_path / "p.txt", p, 1.8) == pytest.approx(600e6, rel=1e-4)


def test_read_point_no_oscillation(tmp_path):
    p = ft.RingPoint(0, 0.8, 250e6)
    _, tstop, _ = p.schedule()
    _wave(tmp_path / "p.txt", 250e6, tstop, t_on=2 * tstop)      # flat throughout
    assert ft.read_point(tmp_path / "p.txt", p, 1.8) is None


@pytest.mark.parametrize("bad", [
    None,                                          # no file
    "time v(ck0)\n",                               # no data
    "time v(ck0)\n0 0\n1e-9 nonsense\n2e-9 0\n",   # garbled
    "time v(ck90)\n0 0\n1e-9 1.8\n2e-9 0\n",       # not ck0
])
def test_read_point_bad_file_fails(tmp_path, bad):
    path = tmp_path / "p.txt"
    if bad is not None:
        path.write_text(bad)
    with pytest.raises(ft.FitError):
        ft.read_point(path, ft.RingPoint(20, 0.0, 500e6), 1.8)


def test_read_point_short_run_fails(tmp_path):
    # a run that ended before its length is a failure, not a slow ring
    p = ft.RingPoint(20, 0.0, 500e6)
    _, tstop, _ = p.schedule()
    _wave(tmp_path / "p.txt", 500e6, 0.6 * tstop)
    with pytest.raises(ft.FitError):
        ft.read_point(tmp_path / "p.txt", p, 1.8)


def test_estimate_margins(monkeypatch):
    t = ft.RingTable({}, 600e6)
    f, m = t.estimate(16, 0.0)
    assert (f, m) == (pytest.approx(600e6), 2.2)           # the first guess
    t.f[(16, 0.0)] = 467e6
    f, m = t.estimate(16, 0.8)
    assert f == pytest.approx(467e6 * 1.08) and m == pytest.approx(1.05)
    # the step is held to 1.25 x the estimate at least, the window to the margin
    pts = []
    t2 = ft.RingTable({}, 600e6)
    t2.f[(16, 0.0)] = 467e6
    monkeypatch.setattr(ft, "run_ring", lambda c, p, name, divider: (pts.extend(p) or ({}, [])))
    t2.measure([(16, 0.8), (0, 0.0)])
    assert [(p.band, p.up, p.down) for p in pts] == [(0, 1.25, pytest.approx(1.13)),
                                                     (16, 1.25, pytest.approx(1.05))]
    f, m = t.estimate(0, -0.8)
    assert f == pytest.approx(467e6 * 1.049 ** -16 * 0.92)
    assert m == pytest.approx(1.05 + 0.005 * 16)
    t.f[(0, 0.0)] = None                                   # no oscillation: no estimate
    assert t.estimate(1, 0.0)[1] == pytest.approx(1.05 + 0.005 * 15)


def test_measure_runs_again_then_stops(monkeypatch):
    # a point off its schedule runs again on its first run's reading; one
    # still off after three runs stops the fit
    calls = []

    def once(c, pts, name, divider):
        calls.append([(p.band, p.vctl, p.f_est) for p in pts])
        if len(calls) == 1:
            return {}, [ft.RingPoint(p.band, p.vctl, 1.4 * p.f_est, 1.3, 1.3) for p in pts]
        return {(p.band, p.vctl): p.f_est for p in pts}, []

    t = ft.RingTable({}, 600e6)
    t.f[(16, 0.0)] = 467e6
    monkeypatch.setattr(ft, "run_ring", once)
    t.measure([(16, 0.8)])
    assert t.batches == 2 and calls[1][0][2] == pytest.approx(1.4 * calls[0][0][2])
    assert t.get(16, 0.8) == pytest.approx(1.4 * 467e6 * 1.08)

    def never(c, pts, name, divider):
        return {}, [ft.RingPoint(p.band, p.vctl, p.f_est, 1.3, 1.3) for p in pts]

    monkeypatch.setattr(ft, "run_ring", never)
    with pytest.raises(ft.FitError):
        t.measure([(17, 0.0)])
