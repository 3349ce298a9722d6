"""Tests of scripts/loopcalc.py: known answers, gain moves, garbled input."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

_PATH = Path(__file__).resolve().parent.parent / "scripts" / "loopcalc.py"
_spec = importlib.util.spec_from_file_location("loopcalc", _PATH)
lc = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lc)

NOMINAL = dict(icp=28.6e-6, r=28.5e3, c1=26e-12, c2=0.87e-12, kvco=80e6, n=16, fref=50e6)


def second_order(zeta=1 / math.sqrt(2), fn=1e6):
    """C2 = 0: H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) with
    wn^2 = k / C1 and 2 zeta wn = k R, k = 2 I Kvco / N = 250 here."""
    icp, kvco, n = 25e-6, 80e6, 16
    k = 2 * icp * kvco / n
    wn = 2 * math.pi * fn
    return lc.Loop(icp=icp, r=2 * zeta * wn / k, c1=k / wn**2, c2=0.0,
                   kvco=kvco, n=n, fref=50e6)


def test_second_order_known_answer():
    # zeta = 1/sqrt(2), fn = 1 MHz, worked by hand:
    #   |L| = 1 at (f/fn)^2 = 1 + sqrt(2); margin = atan(sqrt(2) f/fn)
    #   -3 dB at (f/fn)^2 = 2 + sqrt(5); peak |H|^2 = golden ratio at (f/fn)^2 = 0.618
    loop = second_order()
    fc = math.sqrt(1 + math.sqrt(2)) * 1e6
    assert lc.crossover(loop) == pytest.approx(fc, rel=1e-6)
    assert lc.phase_margin(loop) == pytest.approx(math.degrees(math.atan(math.sqrt(2) * fc / 1e6)),
                                                  abs=1e-4)
    assert lc.phase_margin(loop) == pytest.approx(65.53, abs=0.01)
    assert lc.bandwidth(loop) == pytest.approx(math.sqrt(2 + math.sqrt(5)) * 1e6, rel=1e-6)
    assert lc.peaking(loop) == pytest.approx(10 * math.log10((1 + math.sqrt(5)) / 2), abs=1e-4)


def test_second_order_step_error():
    # e(t) = exp(-zeta wn t) (cos wd t - zeta / sqrt(1 - zeta^2) sin wd t)
    zeta, wn = 0.5, 2 * math.pi * 1e6
    loop = second_order(zeta=zeta)
    wd = wn * math.sqrt(1 - zeta**2)
    t = np.array([0.0, 50e-9, 200e-9, 400e-9, 1e-6])
    want = np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))
    got = lc.step_error(loop, t)
    assert got == pytest.approx(want, abs=1e-9)
    # a 2 ns step scales it; its sign is kept
    assert lc.step_error(loop, t, step=-2e-9) == pytest.approx(-2e-9 * want, abs=1e-18)


def test_zero_and_pole():
    loop = lc.Loop(icp=28.6e-6, r=10e3, c1=10e-12, c2=1e-12, kvco=80e6, n=16, fref=50e6)
    assert loop.zero_hz() == pytest.approx(1.0 / (2 * math.pi * 10e3 * 10e-12), rel=1e-12)
    assert loop.pole_hz() == pytest.approx(11e-12 / (2 * math.pi * 10e3 * 1e-23), rel=1e-12)
    assert loop.zero_hz() == pytest.approx(1.5915e6, rel=1e-4)
    assert loop.pole_hz() == pytest.approx(17.507e6, rel=1e-4)


def test_tiny_c2_tends_to_second_order():
    base = second_order()
    third = lc.Loop(**{**base.__dict__, "c2": base.c1 * 1e-6})
    assert lc.bandwidth(third) == pytest.approx(lc.bandwidth(base), rel=1e-4)
    assert lc.crossover(third) == pytest.approx(lc.crossover(base), rel=1e-4)


def test_nominal_crossover_below_asymptote():
    # Above the zero Z -> R || C2, so fc is just under 2 I R Kvco / (2 pi N).
    loop = lc.Loop(**NOMINAL)
    asymptote = 2 * loop.icp * loop.r * loop.kvco / (2 * math.pi * loop.n)
    assert asymptote == pytest.approx(1.297e6, rel=1e-3)
    assert 0.9 * asymptote < lc.crossover(loop) < asymptote


def test_double_icp_moves_crossover():
    one = lc.crossover(lc.Loop(**NOMINAL))
    two = lc.crossover(lc.Loop(**{**NOMINAL, "icp": 2 * NOMINAL["icp"]}))
    half = lc.crossover(lc.Loop(**{**NOMINAL, "icp": 0.5 * NOMINAL["icp"]}))
    assert 1.7 < two / one < 2.2
    assert 1.7 < one / half < 2.2
    # the gain factor acts like the current
    g2 = lc.crossover(lc.Loop(**NOMINAL, gain=2.0))
    assert g2 == pytest.approx(two, rel=1e-9)
    # more gain, more bandwidth, less peaking
    lo, hi = lc.Loop(**NOMINAL, gain=0.66), lc.Loop(**NOMINAL, gain=1.58)
    assert lc.bandwidth(hi) > 2 * lc.bandwidth(lo)
    assert lc.peaking(hi) < lc.peaking(lo)


def test_spread_in_both_orders():
    rows = [lc.figures(lc.Loop(**NOMINAL, gain=g)) for g in (0.66, 1.58)]
    assert rows[0]["bandwidth_mhz"] < rows[1]["bandwidth_mhz"]
    a, b = lc.spread(rows), lc.spread(rows[::-1])
    assert a == b
    assert a["bandwidth_min_mhz"] == rows[0]["bandwidth_mhz"]
    assert a["bandwidth_max_mhz"] == rows[1]["bandwidth_mhz"]
    assert a["peaking_max_db"] == rows[0]["peaking_db"]
    assert a["settle_max_us"] == max(r["settle_us"] for r in rows)
    with pytest.raises(lc.LoopError):
        lc.spread([])


@pytest.mark.parametrize("text, value", [("28.6u", 28.6e-6), ("28.5k", 28.5e3), ("0.87p", 0.87e-12),
                                         ("80meg", 80e6), ("80MEG", 80e6), ("1e-12", 1e-12),
                                         ("16", 16.0), (".5n", 0.5e-9)])
def test_parse_value(text, value):
    assert lc.parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "28.6x", "1e999", "nan", "inf", "28.6 u A", "1..2", "k"])
def test_garbled_value_fails(text):
    with pytest.raises(lc.LoopError):
        lc.parse_value(text)


@pytest.mark.parametrize("change", [{"r": -1.0}, {"c1": 0.0}, {"c2": -1e-12}, {"icp": float("nan")},
                                    {"kvco": float("inf")}, {"n": 0}, {"n": 16.5}, {"n": True},
                                    {"fref": "50e6"}, {"gain": 0.0}])
def test_bad_loop_fails(change):
    with pytest.raises(lc.LoopError):
        lc.Loop(**{**NOMINAL, **change})


@pytest.mark.parametrize("argv", [["--icp", "abc"], ["--n", "16.5"], ["--r=-28.5k"],
                                  ["--c1", "0"], ["--gain", "1", "x"], ["--kvco", ""]])
def test_cli_garbled_input_fails(argv, capsys):
    assert lc.main(argv) != 0
    assert "loopcalc:" in capsys.readouterr().err


def test_cli_nominal(capsys):
    assert lc.main([]) == 0
    out = capsys.readouterr().out
    rows = [ln.split() for ln in out.splitlines() if ln.strip() and ln.split()[0] in ("0.66", "1", "1.58")]
    assert [r[0] for r in rows] == ["0.66", "1", "1.58"]
    bw = [float(r[3]) for r in rows]
    assert bw[0] < bw[1] < bw[2]
