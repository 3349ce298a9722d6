"""The jitter bench's start point (benches/jitter.py): the pre ties read
from their operating points, the bands calibration closes on at those ties,
and the lock point, on synthetic rings in place of ngspice."""
import importlib.util
from pathlib import Path

import pytest

from hipq import benchlib as bl
from hipq import measure as ms

ROOT = Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter.py")
jb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(jb)

VDD = 1.71


def corner(tmp_path):
    return {"dir": tmp_path, "vdd": VDD, "header": "h.spice", "netlist": "n.spice",
            "name": "ss_hot", "temp": 125.0}


def ties_at(v):
    vcm = VDD / 2
    return {"mid": (vcm, vcm), "lo": (vcm - v / 2, vcm + v / 2),
            "hi": (vcm + v / 2, vcm - v / 2)}


# ---------------------------------------------------------------------------
# The ties


def fake_ties(monkeypatch, values):
    """ngspice replaced: each tie's print written from values {tie: text}."""
    decks = []

    def run(c, deck, tag):
        decks.append(deck)
        for tie, text in values.items():
            (c["dir"] / f"tie_{tie}.txt").write_text(text)
    monkeypatch.setattr(jb, "run", run)
    return decks


def tie_text(vcp, vcn, ok=VDD):
    return f"v(vcp) = {vcp:.6e}\nv(vcn) = {vcn:.6e}\nv(ok) = {ok:.6e}\n"


def test_tie_levels_read_back(tmp_path, monkeypatch):
    want = ties_at(0.756)
    decks = fake_ties(monkeypatch, {t: tie_text(*v) for t, v in want.items()})
    got = jb.tie_levels(corner(tmp_path))
    assert set(got) == set(want)
    for t in want:
        assert got[t] == pytest.approx(want[t], abs=1e-6)
    # en low, each tie's pre pins, one operating point each
    deck = decks[0]
    assert "ven en_s 0 0.0" in deck
    assert deck.count("\nop\n") == 3
    assert "alter @vpre1[dc] = 1.71\nalter @vpre0[dc] = 0" in deck


def test_tie_levels_out_of_order_fail(tmp_path, monkeypatch):
    t = ties_at(0.756)
    t["lo"], t["hi"] = t["hi"], t["lo"]
    fake_ties(monkeypatch, {k: tie_text(*v) for k, v in t.items()})
    with pytest.raises(bl.BenchError):
        jb.tie_levels(corner(tmp_path))


def test_tie_levels_without_bias_fail(tmp_path, monkeypatch):
    t = ties_at(0.756)
    fake_ties(monkeypatch, {k: tie_text(*v, ok=0.01) for k, v in t.items()})
    with pytest.raises(bl.BenchError):
        jb.tie_levels(corner(tmp_path))


def test_tie_levels_missing_or_garbled_fail(tmp_path, monkeypatch):
    t = ties_at(0.756)
    texts = {k: tie_text(*v) for k, v in t.items()}
    del texts["hi"]
    fake_ties(monkeypatch, texts)
    with pytest.raises(ms.MeasureError):
        jb.tie_levels(corner(tmp_path))
    texts = {k: tie_text(*v) for k, v in t.items()}
    texts["lo"] = "v(vcp) = 0.47x\nv(vcn) = 1.2\nv(ok) = 1.7\n"
    fake_ties(monkeypatch, texts)
    with pytest.raises(ms.MeasureError):
        jb.tie_levels(corner(tmp_path))


# ---------------------------------------------------------------------------
# Calibration at the ties


# A bank whose band 30 counts 64.99 at +0.756 V (a move up to 31) and
# 66.02 at +0.8 V (a pass): the tie's level decides the band.
BASE = {31: 810e6, 30: 589.5e6}
GAIN = 0.5          # per volt of vctl


def ring(code, vctl):
    base = BASE.get(code, 589.5e6 * 1.045 ** (code - 30))
    return base * (1 + GAIN * vctl)


def fake_ring(monkeypatch):
    calls = []

    def ring_freq(c, code, ctl, tag):
        calls.append((code, tag))
        return ring(code, ctl[0] - ctl[1])
    monkeypatch.setattr(jb, "ring_freq", ring_freq)
    return calls


def test_calibration_reads_the_ties(tmp_path, monkeypatch):
    fake_ring(monkeypatch)
    got = jb.calibrate(corner(tmp_path), ties_at(0.756))
    assert list(got) == [31]
    vs = sorted(got[31])
    assert vs == pytest.approx([-0.756, 0.0, 0.756])
    assert got[31][vs[2]] == pytest.approx(ring(31, 0.756))
    # at +-0.8 V the same bank passes on band 30
    assert list(jb.calibrate(corner(tmp_path), ties_at(0.8))) == [30]


def test_calibration_measures_each_point_once(tmp_path, monkeypatch):
    calls = fake_ring(monkeypatch)
    jb.calibrate(corner(tmp_path), ties_at(0.756))
    assert len(calls) == len(set(calls))
    assert [c for c, _ in calls[:5]] == [16, 24, 28, 30, 31]


def test_calibration_that_closes_on_nothing_fails(tmp_path, monkeypatch):
    fake_ring(monkeypatch)
    monkeypatch.setitem(BASE, 31, 500e6)     # band 31 cannot reach 800 MHz
    with pytest.raises(bl.BenchError):
        jb.calibrate(corner(tmp_path), ties_at(0.756))


# ---------------------------------------------------------------------------
# The lock point


def test_lock_point_on_a_straight_band(tmp_path, monkeypatch):
    fake_ring(monkeypatch)
    monkeypatch.setitem(BASE, 28, 700e6)
    pts = {v: ring(28, v) for v in (-0.756, 0.0, 0.756)}
    vctl, kvco = jb.lock_point(corner(tmp_path), 28, pts)
    assert vctl == pytest.approx((800 / 700 - 1) / GAIN, abs=1e-6)
    assert kvco == pytest.approx(700e6 * GAIN, rel=1e-9)


def test_lock_point_refuses_a_band_that_falls_or_misses(tmp_path, monkeypatch):
    fake_ring(monkeypatch)
    c = corner(tmp_path)
    with pytest.raises(bl.BenchError):
        jb.lock_point(c, 28, {-0.756: 820e6, 0.0: 800e6, 0.756: 780e6})
    with pytest.raises(bl.BenchError):
        jb.lock_point(c, 28, {-0.756: 700e6, 0.0: 740e6, 0.756: 790e6})
