"""scripts/ring_ratio.py: the extracted-to-schematic ratio table."""
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location(
    "ring_ratio", Path(__file__).resolve().parents[1] / "scripts" / "ring_ratio.py")
rr = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rr)


def table(tmp_path, name, lines):
    p = tmp_path / name
    p.write_text("band,vctl,mhz\n" + "".join(l + "\n" for l in lines))
    return p


def test_known_ratio_at_vctl_zero_only(tmp_path):
    e = table(tmp_path, "e.csv", ["0,-0.4,150.0", "0,+0.0,200.0", "31,+0.0,800.0", "31,+0.4,900.0"])
    s = table(tmp_path, "s.csv", ["0,+0.0,250.0", "0,+0.4,300.0", "31,+0.0,1000.0"])
    rows = rr.ratios(rr.read_table(e), rr.read_table(s))
    # extracted over schematic, not the other way round
    assert rows == [(0, 200.0, 250.0, 0.8), (31, 800.0, 1000.0, 0.8)]


def test_other_vctl(tmp_path):
    e = table(tmp_path, "e.csv", ["0,+0.0,200.0", "0,+0.4,220.0"])
    assert rr.read_table(e, 0.4) == {0: 220.0}


def test_main_prints_table(tmp_path, capsys):
    e = table(tmp_path, "e.csv", ["3,+0.0,90.0"])
    s = table(tmp_path, "s.csv", ["3,+0.0,100.0"])
    assert rr.main(["x", str(e), str(s)]) == 0
    assert "| 3 | 90.0 | 100.0 | 0.900 |" in capsys.readouterr().out


@pytest.mark.parametrize("body", [
    "band,vctl,mhz\n0,+0.0,abc\n",      # garbled number
    "band,vctl,mhz\n0,+0.0\n",          # short line
    "band,vctl\n0,+0.0,200\n",          # wrong header
    "band,vctl,mhz\n0,-0.4,200\n",      # nothing at vctl = 0
    "band,vctl,mhz\n0,+0.0,0\n",        # no oscillation
    "band,vctl,mhz\n0,+0.0,1\n0,+0.0,2\n",  # a band twice
    "",
])
def test_garbled_input_fails(tmp_path, body):
    p = tmp_path / "g.csv"
    p.write_text(body)
    with pytest.raises(rr.RatioError):
        rr.read_table(p)


def test_missing_file_and_band_mismatch(tmp_path):
    with pytest.raises(rr.RatioError):
        rr.read_table(tmp_path / "none.csv")
    e = table(tmp_path, "e.csv", ["0,+0.0,200.0", "1,+0.0,210.0"])
    s = table(tmp_path, "s.csv", ["0,+0.0,250.0"])
    with pytest.raises(rr.RatioError):
        rr.ratios(rr.read_table(e), rr.read_table(s))
    assert rr.main(["x", str(e), str(s)]) == 1
