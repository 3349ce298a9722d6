"""scripts/ring_hold.py: the window error after a control step, on a
waveform whose frequency settles by a known law."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from hipq import measure as ms

spec = importlib.util.spec_from_file_location(
    "ring_hold", Path(__file__).resolve().parents[1] / "scripts" / "ring_hold.py")
rh = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rh)


def settling(f1, f2, tau, t_step, t_end, dt=1e-12):
    """A 0/1.8 V square wave at f1 that moves to f2 from t_step with time
    constant tau."""
    t = np.arange(0.0, t_end, dt)
    f = np.where(t < t_step, f1, f2 + (f1 - f2) * np.exp(-(t - t_step) / tau))
    ph = np.cumsum(f) * dt
    return t, np.where(ph % 1.0 < 0.5, 1.8, 0.0)


def test_known_settling():
    # 500 to 600 MHz, tau 2 ns: 4 cycles from 8 ns read about -0.1 % (the
    # residual's mean over the window), from 30 ns nothing; never +
    t, v = settling(500e6, 600e6, 2e-9, 10e-9, 60e-9)
    f_ref, err = rh.hold_errors(t, v, 0.9, 10e-9, 58e-9, [2e-9, 8e-9, 30e-9], 4)
    assert f_ref == pytest.approx(600e6, rel=1e-4)
    want = -100 / 6 * np.exp(-8 / 2) * 2 / 6.7 * (1 - np.exp(-6.7 / 2))
    assert err[1] == pytest.approx(want, abs=0.03)
    assert err[0] < err[1] < 0
    assert abs(err[2]) < 0.01


def test_step_down_reads_high():
    t, v = settling(600e6, 500e6, 2e-9, 10e-9, 60e-9)
    _, err = rh.hold_errors(t, v, 0.9, 10e-9, 58e-9, [2e-9], 4)
    assert err[0] > 0.5


def test_window_past_the_hold_fails():
    t, v = settling(500e6, 600e6, 2e-9, 10e-9, 30e-9)
    with pytest.raises(ms.MeasureError):
        rh.hold_errors(t, v, 0.9, 10e-9, 28e-9, [20e-9], 4)


def test_flat_or_garbled_fails():
    t = np.arange(0.0, 20e-9, 1e-12)
    with pytest.raises(ms.MeasureError):
        rh.hold_errors(t, np.zeros_like(t), 0.9, 2e-9, 18e-9, [2e-9], 4)
    with pytest.raises(ms.MeasureError):
        rh.hold_errors(t, np.full_like(t, np.nan), 0.9, 2e-9, 18e-9, [2e-9], 4)


def test_centre_from_table():
    text = "band,vctl,mhz\n0,-0.4,200.00\n0,+0.0,228.90\n31,+0.0,968.70\n"
    assert rh.centre(text, 0) == pytest.approx(228.9e6)
    with pytest.raises(ms.MeasureError):
        rh.centre(text, 5)
    with pytest.raises(ms.MeasureError):
        rh.centre("band,vctl,mhz\n0,+0.0,\n", 0)
