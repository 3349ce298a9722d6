"""The ring_drift deck's held-band drift (benches/blocks/ring_drift.sp).

Its .control section runs here, unchanged, around a behavioural oscillator
(tests/cases/ring_drift/osc.sp) whose frequency follows the band code, the
supply and the temperature by known factors, so that the search's kept band,
its nominal frequency and the drift figures have exact answers.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "blocks" / "ring_drift.sp"
OSC = ROOT / "tests" / "cases" / "ring_drift" / "osc.sp"


def control_section(text: str) -> str:
    m = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not m:
        raise ValueError("no .control ... .endc section")
    return m.group(0)


def run(tmp_path, f0=5e8, step=1.02, kv=0.5, kt=-0.001, dead=-1, deck_text=None):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")       # a check that can't run fails
    osc = OSC.read_text()
    for k, v in (("{F0}", f0), ("{STEP}", step), ("{KV}", kv), ("{KT}", kt), ("{DEAD}", dead)):
        osc = osc.replace(k, repr(v))
    text = deck_text if deck_text is not None else DECK.read_text()
    sp = tmp_path / "t.sp"
    sp.write_text(osc + control_section(text) + ".end\n")
    out = subprocess.run(["ngspice", "-b", str(sp)], capture_output=True, text=True,
                         timeout=300, cwd=tmp_path)
    figs = {}
    for name in ("nom_band", "nom_mhz", "drift_stalls", "drift_lo_pct", "drift_hi_pct", "drift_pct"):
        m = re.search(rf"^{name} = (\S+)$", out.stdout, re.M)
        if not m:
            raise AssertionError(f"{name} not printed:\n{out.stdout[-2000:]}")
        figs[name] = float(m.group(1))
    return figs


def expected(kv, kt, code=23, f0=5e8, step=1.02):
    nom = f0 * step ** code / 1e6
    d = [100 * ((1 + kv * (s * 1.8 - 1.8)) * (1 + kt * (t - 25)) - 1)
         for s in (0.95, 1.05) for t in (-40, 125)]
    return nom, min(d), max(d)


def test_known_answer_low_end_worst(tmp_path):
    # the slow supply and hot end sets the worst: -14.05 % against +11.29 %
    f = run(tmp_path, kv=0.5, kt=-0.001)
    nom, lo, hi = expected(0.5, -0.001)
    assert f["nom_band"] == 23                 # highest code below 800 MHz: 1.02^23 x 500 = 788.5
    assert f["drift_stalls"] == 0
    assert f["nom_mhz"] == pytest.approx(nom, rel=2e-4)
    assert f["drift_lo_pct"] == pytest.approx(lo, abs=0.03)
    assert f["drift_hi_pct"] == pytest.approx(hi, abs=0.03)
    assert f["drift_pct"] == pytest.approx(14.05, abs=0.03)


def test_known_answer_high_end_worst(tmp_path):
    # the other order: the fast supply and hot end sets the worst, +14.95 %
    f = run(tmp_path, kv=0.5, kt=0.001)
    nom, lo, hi = expected(0.5, 0.001)
    assert f["drift_lo_pct"] == pytest.approx(lo, abs=0.03)
    assert f["drift_hi_pct"] == pytest.approx(hi, abs=0.03)
    assert f["drift_pct"] == pytest.approx(hi, abs=0.03)
    assert hi == pytest.approx(14.95, abs=0.01)


def test_no_oscillation_fails_the_row(tmp_path):
    # a ring that does not run reads no band and a drift far over the row's 5 %
    f = run(tmp_path, f0=0.0)
    assert f["nom_mhz"] == 0
    assert f["drift_pct"] >= 100


def test_a_code_that_does_not_oscillate_fails_the_row(tmp_path):
    # code 16, the nominal search's first trial, stalls: the search goes on
    # below it and keeps a band whose drift alone would pass, but the stall
    # is counted and fails the row
    f = run(tmp_path, kv=0.01, kt=0.0, dead=16)
    assert f["drift_stalls"] == 1
    assert f["nom_band"] == 15
    assert abs(f["drift_lo_pct"]) < 1 and abs(f["drift_hi_pct"]) < 1
    assert f["drift_pct"] == 1000


def test_missing_control_section_is_refused(tmp_path):
    with pytest.raises(ValueError):
        run(tmp_path, deck_text="* a deck without its control section\n.end\n")
