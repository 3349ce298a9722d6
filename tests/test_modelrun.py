"""Tests of hipq.modelrun: the harness's output and trace read back, the
model's agreement with the transistor loop, and a missing tool."""
import pytest

from hipq import modelrun as mr

GOOD = """\
fit_corner = tt
# coldstart: state BIAS at 0.02 us
PASS corner_n16_cold
coldstart_us = 11.081
coldstart_band = 21
FAIL: corner_n16_band0_low_end target 292.64 MHz: no LOCKED
assert_failures = 0
benches/sv/hipq_tb.sv:393: $finish called at 3519737895 (1fs)
"""


def test_parse_good_output():
    r = mr.parse_output(GOOD, "coldstart")
    assert r.figure("coldstart_us") == pytest.approx(11.081)
    assert r.figure("coldstart_band") == 21
    assert r.figures["fit_corner"] == "tt"
    assert r.fails == ["corner_n16_band0_low_end target 292.64 MHz: no LOCKED"]
    assert r.assert_failures == 0
    assert r.failures == 1


def test_failures_take_the_larger_count():
    # two assertions, each with its FAIL line: 2, not 4; three assertions
    # counted with one FAIL line printed: 3
    two = GOOD.replace("FAIL: corner", "FAIL: assert a\nFAIL: corner").replace(
        "assert_failures = 0", "assert_failures = 2")
    assert mr.parse_output(two).failures == 2
    three = GOOD.replace("assert_failures = 0", "assert_failures = 3")
    assert mr.parse_output(three).failures == 3


def test_missing_or_garbled_figure_fails():
    r = mr.parse_output(GOOD)
    with pytest.raises(mr.ModelError):
        r.figure("relock_us")                       # missing
    with pytest.raises(mr.ModelError):
        r.figure("fit_corner")                      # not a number
    nan = mr.parse_output(GOOD.replace("11.081", "nan"))
    with pytest.raises(mr.ModelError):
        nan.figure("coldstart_us")


@pytest.mark.parametrize("text", [
    GOOD.replace("assert_failures = 0\n", ""),                       # did not finish
    GOOD.replace("coldstart_us = 11.081", "coldstart_us = "),       # no value
    GOOD.replace("coldstart_us = 11.081", "coldstart us = 11.081"),  # garbled name
    GOOD.replace("coldstart_us = 11.081", "coldstart_us = 11.081 us"),
    GOOD + "coldstart_us = 12.5\n",                                  # twice, two values
    GOOD.replace("FAIL: corner", "FAIL corner"),                     # FAIL without its colon
    GOOD.replace("assert_failures = 0", "assert_failures = x"),
    GOOD + "FATAL: model/hipq_ring_m.sv:59: model: band 0 is not in the fit\n",
    GOOD + "ERROR: something\n",
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(mr.ModelError):
        mr.parse_output(text)


def test_trace(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text("0 0 1e-9\n1 2e-8 9e-10\n2 4e-8 8e-10\n")
    assert mr.read_trace(p) == [(0, 0.0, 1e-9), (1, 2e-8, 9e-10), (2, 4e-8, 8e-10)]


@pytest.mark.parametrize("text", [
    "", "0 0 1e-9\n",                                  # empty, one cycle
    "0 0 1e-9\n1 2e-8\n",                              # a missing column
    "0 0 1e-9\n2 4e-8 8e-10\n",                        # a skipped cycle
    "0 0 1e-9\n1 0 9e-10\n",                           # time not rising
    "0 0 1e-9\n1 2e-8 x\n",                            # not a number
    "0 0 1e-9\n1 2e-8 inf\n",
])
def test_garbled_trace_fails(tmp_path, text):
    p = tmp_path / "t.txt"
    p.write_text(text)
    with pytest.raises(mr.ModelError):
        mr.read_trace(p)
    with pytest.raises(mr.ModelError):
        mr.read_trace(tmp_path / "missing.txt")


def trace(values):
    return [(k, k * 20e-9, v) for k, v in enumerate(values)]


def test_agreement_known_answer():
    tr = trace([1e-9, 0.6e-9, 0.2e-9, -0.1e-9, -0.05e-9])
    mo = trace([1e-9, 0.62e-9, 0.25e-9, -0.1e-9, -0.05e-9, 0.0, 0.0])
    pct, at = mr.agreement(tr, mo, 1e-9)
    assert pct == pytest.approx(5.0)
    assert at == 2
    # the step's sign does not matter, a negative step the same share
    assert mr.agreement([(k, t, -e) for k, t, e in tr], [(k, t, -e) for k, t, e in mo],
                        -1e-9)[0] == pytest.approx(5.0)
    # a model with the wrong sign is 200 % off at the start
    assert mr.agreement(tr, [(k, t, -e) for k, t, e in mo], 1e-9)[0] == pytest.approx(200.0)
    # only the transistor run's length counts: later model cycles are not read
    assert mr.agreement(tr, mo[:5] + [(5, 1e-7, 1.0)], 1e-9)[0] == pytest.approx(5.0)


def test_agreement_needs_every_cycle():
    tr = trace([1e-9, 0.6e-9, 0.2e-9])
    with pytest.raises(mr.ModelError):
        mr.agreement(tr, trace([1e-9, 0.6e-9]), 1e-9)
    with pytest.raises(mr.ModelError):
        mr.agreement(tr, trace([1e-9, 0.6e-9, 0.2e-9]), 0.0)
    with pytest.raises(mr.ModelError):
        mr.agreement([], trace([1e-9]), 1e-9)


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(mr.ModelError):
        mr.compile_model(tmp_path)
    with pytest.raises(mr.ModelError):
        mr.run_case(tmp_path / "sim.vvp", tmp_path / "fit.txt", "coldstart", tmp_path)


def fake_tool(tmp_path, name, text, code):
    p = tmp_path / name
    p.write_text(f"#!/bin/sh\nprintf '{text}'\nexit {code}\n")
    p.chmod(0o755)


def test_compile_error_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path, "iverilog", "benches/sv/hipq_tb.sv:354: syntax error\\nI give up.\\n", 2)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(mr.ModelError, match="syntax error"):
        mr.compile_model(tmp_path)


def test_fatal_run_fails(tmp_path, monkeypatch):
    fake_tool(tmp_path, "vvp", "fit_corner = tt\\nFATAL: model: band 0 is not in the fit\\n", 1)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    with pytest.raises(mr.ModelError):
        mr.run_case(tmp_path / "sim.vvp", tmp_path / "fit.txt", "coldstart", tmp_path, n=10)
    # the same output with exit 0 still fails: the FATAL line
    fake_tool(tmp_path, "vvp", "fit_corner = tt\\nFATAL: model: band 0 is not in the fit\\n", 0)
    with pytest.raises(mr.ModelError):
        mr.run_case(tmp_path / "sim.vvp", tmp_path / "fit.txt", "coldstart", tmp_path, n=10)
