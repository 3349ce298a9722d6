"""Tests for hipq.spice on tiny ngspice decks (each run takes milliseconds)."""
import math

import pytest

from hipq.measure import MeasureError
from hipq.spice import Session, SpiceError, log_problems, measured, run
from hipq.measure import read_wrdata

RC = """* RC step
.option method=trap
V1 in 0 pulse(0 1.8 1n 0.1n 0.1n 20n 40n)
R1 in out 1k
C1 out 0 1p
.tran 0.05n 15n
.meas tran TR_OUT TRIG v(out) VAL=0.18 RISE=1 TARG v(out) VAL=1.62 RISE=1
.meas tran vmax MAX v(out)
{extra}
.control
set num_threads=1
{control}
.endc
.end
"""


def _run(tmp_path, extra="", control="", name="deck"):
    deck = tmp_path / f"{name}.cir"
    deck.write_text(RC.format(extra=extra, control=control))
    log = tmp_path / f"{name}.log"
    run(deck, log)
    return log


def test_run_and_measured(tmp_path):
    log = _run(tmp_path)
    # 10-90 % rise of an RC: R C ln 9; the name matches in any case
    assert measured(log, "tr_out") == pytest.approx(1e-9 * math.log(9), rel=0.01)
    assert measured(log, "TR_OUT") == measured(log, "tr_out")
    assert measured(log, "vmax") == pytest.approx(1.8 * (1 - math.exp(-13.95)),
                                                  rel=1e-3)


def test_run_writes_in_the_decks_directory(tmp_path):
    _run(tmp_path, control="set wr_singlescale\nset wr_vecnames\nrun\n"
         "wrdata out.txt v(out)")
    assert (tmp_path / "out.txt").read_text().split()[:2] == ["time", "v(out)"]


def test_failed_meas_raises(tmp_path):
    with pytest.raises(SpiceError, match="failed"):
        _run(tmp_path, extra=".meas tran never WHEN v(out)=5 RISE=1")


def test_netlist_error_raises(tmp_path):
    with pytest.raises(SpiceError, match="(?i)error"):
        _run(tmp_path, extra="X1 out 0 nosuchsubckt")


def test_timestep_too_small_raises(tmp_path):
    deck = tmp_path / "stiff.cir"
    deck.write_text("""* a diode law too steep to follow
.option method=trap itl4=2
V1 in 0 pulse(0 1 1n 1p 1p 4n 10n)
R1 in a 1
B1 a 0 I=1e-12*(exp(v(a)*40000)-1)
C1 a 0 1e-18
.tran 1n 10n
.control
set num_threads=1
run
.endc
.end
""")
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "stiff.log")


def test_missing_deck_or_ngspice(tmp_path):
    with pytest.raises(SpiceError):
        run(tmp_path / "none.cir", tmp_path / "none.log")
    deck = tmp_path / "d.cir"
    deck.write_text(RC.format(extra="", control=""))
    with pytest.raises(SpiceError):
        run(deck, tmp_path / "d.log", ngspice=str(tmp_path / "no-ngspice"))


def test_measured_rejects(tmp_path):
    # `run` in the control section runs the analysis a second time in batch
    # mode: every .meas then appears twice and none may be taken
    log = _run(tmp_path, control="run")
    with pytest.raises(MeasureError, match="2 times"):
        measured(log, "vmax")
    log = _run(tmp_path, name="once")
    with pytest.raises(MeasureError):
        measured(log, "vmin")
    with pytest.raises(MeasureError):
        measured(tmp_path / "none.log", "vmax")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("vmax = 1.2.3\nvmin = nan\n")
    for name in ("vmax", "vmin"):
        with pytest.raises(MeasureError):
            measured(garbled, name)


def test_log_problems():
    text = """Circuit: * x
Error: unknown subckt: x1 out 0 nosuchsubckt
    Simulation interrupted due to error!
doAnalyses: TRAN:  Timestep too small; time = 1e-09
run simulation(s) aborted
 .meas tran never when v(out)=5 rise=1 failed!
ERROR - something
vmax = 1.0
Warning: a warning is not a failure
"""
    assert len(log_problems(text)) == 5
    assert log_problems("vmax = 1.0\nNo. of Data Rows : 89\n") == []


# --- Session: one ngspice process, blocks of commands ---------------------

CIRCUIT = """* RC charged from a dc source
V1 in 0 dc 1
R1 in out 1k
C1 out 0 1p
.ic v(out)=0
{extra}
.end
"""
SETUP = ["set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
         "option noinit"]


def _circuit(tmp_path, extra=""):
    path = tmp_path / "rc.cir"
    path.write_text(CIRCUIT.format(extra=extra))
    return path


def _end_value(path):
    return float(read_wrdata(path)["v(out)"][-1])


def test_session_runs_blocks_in_one_process(tmp_path):
    with Session(_circuit(tmp_path), tmp_path / "rc.log") as s:
        s.send(SETUP)
        s.send(["tran 10p 3n 0 10p", "wrdata a.txt v(out)", "destroy all"])
        # the next block sees the first one's results on disk, and alter holds
        assert _end_value(tmp_path / "a.txt") == pytest.approx(1 - math.exp(-3), rel=1e-3)
        s.send(["alter v1 dc=2", "tran 10p 3n 0 10p", "wrdata b.txt v(out)", "destroy all"])
    assert _end_value(tmp_path / "b.txt") == pytest.approx(2 * (1 - math.exp(-3)), rel=1e-3)
    log = (tmp_path / "rc.log").read_text()
    assert log.count("No. of Data Rows") == 2 and "alter v1 dc=2" in log


def test_session_error_in_a_block_raises(tmp_path):
    with pytest.raises(SpiceError, match="no such device"):
        with Session(_circuit(tmp_path), tmp_path / "rc.log") as s:
            s.send(SETUP)
            s.send(["alter vnone dc=2"])
    with pytest.raises(SpiceError, match="(?i)tstop"):
        with Session(_circuit(tmp_path), tmp_path / "rc.log") as s:
            s.send(["tran 10p"])


def test_session_circuit_error_or_missing_files_raise(tmp_path):
    with pytest.raises(SpiceError, match="(?i)error"):
        with Session(_circuit(tmp_path, "X1 out 0 nosuchsubckt"), tmp_path / "x.log") as s:
            s.send(SETUP)
    with pytest.raises(SpiceError):
        Session(tmp_path / "none.cir", tmp_path / "none.log")
    with pytest.raises(SpiceError):
        Session(_circuit(tmp_path), tmp_path / "n.log", ngspice=str(tmp_path / "no-ngspice"))
    with pytest.raises(SpiceError, match="one line"):
        with Session(_circuit(tmp_path), tmp_path / "rc.log") as s:
            s.send(["tran 10p 3n\nquit"])


def test_session_after_quit_raises(tmp_path):
    with Session(_circuit(tmp_path), tmp_path / "rc.log") as s:
        s.send(SETUP)
        with pytest.raises(SpiceError):
            s.send(["quit"])          # ngspice ends inside the block
        with pytest.raises(SpiceError):   # has exited, or ends while this block is read
            s.send(["echo late"])
