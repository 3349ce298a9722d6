"""Tests of the logic's measurement code (the synthesis log check, the reset
test's and the sequence bench's result readers) and runs of the logic's own
benches in Icarus and Yosys: the reset test, the sequence bench on the RTL,
the synthesis check, and the planted fault of the reference watch.

A missing tool fails these tests; none is skipped.
"""
import importlib.util
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(name, rel):
    spec = importlib.util.spec_from_file_location(name, ROOT / rel)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


synthlog = load('check_synth_log', 'rtl/check_synth_log.py')
reset_run = load('reset_run', 'benches/reset/run.py')
seq_run = load('seq_run', 'rtl/tb/run.py')

# ---- the synthesis log check ------------------------------------------------------

LOG_OK = """\
1. Executing SLANG frontend.
Build succeeded: 0 errors, 0 warnings
ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").
ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").
No latch inferred for signal `\\hipq_seq.state_n' from process `x'.
End of script. Logfile hash: 0, time: 1.8s
"""

STAT_OK = """\
      10   100.0 cells
        3   30.0   sky130_fd_sc_hd__dfrtp_1
        1   10.0   sky130_fd_sc_hd__dfbbp_1
        6   60.0   sky130_fd_sc_hd__nand2_1
"""


def test_log_with_explained_warnings_passes():
    unexplained, latches = synthlog.read_log(LOG_OK)
    assert unexplained == [] and latches == []


def test_log_with_another_warning_fails():
    log = LOG_OK.replace('End of script.', 'Warning: Resizing cell port x.\nEnd of script.')
    unexplained, _ = synthlog.read_log(log)
    assert len(unexplained) == 1


def test_slang_warning_count_is_unexplained():
    unexplained, _ = synthlog.read_log(LOG_OK.replace('0 errors, 0 warnings', '0 errors, 2 warnings'))
    assert len(unexplained) == 1


def test_inferred_latch_is_counted():
    log = LOG_OK.replace('End of script.', "Latch inferred for signal `\\x.q' from process `p'.\nEnd of script.")
    _, latches = synthlog.read_log(log)
    assert len(latches) == 1


@pytest.mark.parametrize('log', [LOG_OK.replace('End of script.', 'Aborted.'),
                                 LOG_OK + 'ERROR: Assertion failed: selection is not empty\n',
                                 ''])
def test_incomplete_or_failed_log_raises(log):
    with pytest.raises(synthlog.SynthCheckError):
        synthlog.read_log(log)


def test_stat_counts_cells_flops_latches():
    assert synthlog.read_stat(STAT_OK) == (10, 4, 0)
    latch = STAT_OK.replace('10   100.0 cells', '12   120.0 cells') + \
        '        2   20.0   sky130_fd_sc_hd__dlxtp_1\n'
    assert synthlog.read_stat(latch) == (12, 4, 2)


@pytest.mark.parametrize('stat', [STAT_OK.replace('cells', 'cels'),
                                  STAT_OK.replace('6   60.0', '5   60.0'),
                                  '      10   100.0 cells\n'])
def test_garbled_stat_raises(stat):
    with pytest.raises(synthlog.SynthCheckError):
        synthlog.read_stat(stat)


def test_checker_exit_codes(tmp_path):
    log, stat = tmp_path / 'synth.log', tmp_path / 'x.stat'
    log.write_text(LOG_OK)
    stat.write_text(STAT_OK)
    assert synthlog.main(['x', str(log), str(stat)]) == 0
    log.write_text(LOG_OK.replace('End of script.', 'Warning: something new\nEnd of script.'))
    assert synthlog.main(['x', str(log), str(stat)]) == 1
    assert synthlog.main(['x', str(tmp_path / 'missing.log'), str(stat)]) == 1


# ---- the reset test's and the sequence bench's readers ---------------------------------

def test_reset_result_known_answer():
    out = 'unknown: in reset: lor = 0000000x\nRESET_TEST fb=stopped checked=168 unknown=3\n'
    assert reset_run.parse_result(out, 'stopped') == 3


@pytest.mark.parametrize('out', [
    '',                                                          # no result
    'RESET_TEST fb=running checked=168 unknown=0\n' * 2,         # two results
    'RESET_TEST fb=running checked=167 unknown=0\n',             # not every bit
    'RESET_TEST fb=running checked=168 unknown=\n',              # garbled
])
def test_reset_result_garbled_raises(out):
    with pytest.raises(reset_run.ResetTestError):
        reset_run.parse_result(out, 'running')


def test_reset_result_wrong_case_raises():
    with pytest.raises(reset_run.ResetTestError):
        reset_run.parse_result('RESET_TEST fb=running checked=168 unknown=0', 'stopped')


def test_seq_result_known_answer():
    assert seq_run.parse_result('FAIL at 1 ns: x\nSEQ_TEST checks=179 failures=1\n') == (179, 1)


@pytest.mark.parametrize('out', ['', 'SEQ_TEST checks=12 failures=0', 'SEQ_TEST checks=169 failures=0',
                                 'SEQ_TEST timeout', 'SEQ_TEST checks=149 failures=0\n' * 2])
def test_seq_result_garbled_raises(out):
    with pytest.raises(seq_run.SeqBenchError):
        seq_run.parse_result(out)


def test_compare_result_known_answer():
    assert seq_run.parse_compare('MISMATCH at 1 ns: x\nSEQ_COMPARE compared=12000 mismatches=3\n') == 3


@pytest.mark.parametrize('out', ['', 'SEQ_COMPARE compared=50 mismatches=0',
                                 'SEQ_COMPARE compared=12000 mismatches=0\n' * 2,
                                 'SEQ_COMPARE compared=12000 mismatches=x'])
def test_compare_result_garbled_raises(out):
    with pytest.raises(seq_run.SeqBenchError):
        seq_run.parse_compare(out)


# ---- runs ---------------------------------------------------------------------------------

def tools(*names):
    missing = [n for n in names if shutil.which(n) is None]
    assert not missing, f'missing tools: {missing}'


def run(args, **kw):
    return subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=600, **kw)


def test_reset_test_on_rtl_and_netlist(tmp_path):
    tools('iverilog', 'vvp', 'yosys')
    p = run(['benches/reset/run.py'], env={**os.environ, 'SIGNOFF_DIR': str(tmp_path)})
    assert p.returncode == 0, p.stderr
    assert p.stdout.strip() == 'reset_unknowns = 0'
    assert 'netlist, fb stopped: 0 unknown of 168 bits' in p.stderr


@pytest.mark.parametrize('netlist', ['missing.v', 'garbled.v'])
def test_reset_test_fails_without_a_good_netlist(tmp_path, netlist):
    tools('iverilog', 'vvp')
    (tmp_path / 'garbled.v').write_text('module hipq_ctrl(input x; endmodule\n')
    p = run(['benches/reset/run.py', '--netlist', str(tmp_path / netlist)])
    assert p.returncode != 0
    assert 'reset_unknowns' not in p.stdout


def test_synthesis_is_clean(tmp_path):
    tools('yosys')
    env = {**os.environ, 'TMPDIR': '/tmp', 'HIPQ_SYNTH_OUT': str(tmp_path)}
    p = subprocess.run(['yosys', '-q', '-c', 'rtl/synth.tcl', '-l', str(tmp_path / 'synth.log')],
                       cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout[-2000:]
    c = run(['rtl/check_synth_log.py', str(tmp_path / 'synth.log'), str(tmp_path / 'hipq_ctrl.stat')])
    assert c.returncode == 0, c.stdout + c.stderr
    assert 'latches = 0' in c.stdout and 'warnings_unexplained = 0' in c.stdout


# The bench on the RTL and the netlist runs in make test as signoff's row
# seq_bench; here only its faults and its exit.


def test_exit_status_known_answers():
    assert seq_run.exit_status(0, False) == 0 and seq_run.exit_status(0, True) == 0
    assert seq_run.exit_status(2, False) == 1 and seq_run.exit_status(2, True) == 0


def test_watch_fault_is_caught(tmp_path):
    """The planted fault (the watch's toggle on every ref edge) applied to a
    copy of rtl/ must fail the sequence bench's watch cases."""
    tools('iverilog', 'vvp', 'patch')
    shutil.copytree(ROOT / 'rtl', tmp_path / 'rtl')
    patch = ROOT / 'tests' / 'faults' / 'logic_watch_toggle_every_edge.patch'
    a = subprocess.run(['patch', '-p1', '-i', str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert a.returncode == 0, a.stdout + a.stderr
    work = tmp_path / 'work'
    work.mkdir()
    p = run(['rtl/tb/run.py', '--rtl-only', '--rtl', str(tmp_path / 'rtl')],
            env={**os.environ, 'SIGNOFF_DIR': str(work)})
    assert p.returncode != 0
    assert 'ref healthy' in p.stderr
    assert p.stdout.strip().startswith('seq_failures = ') and p.stdout.strip() != 'seq_failures = 0'


def test_signoff_run_that_cannot_be_made_fails(tmp_path):
    """--signoff exits 0 only once a count is read: a missing netlist fails."""
    tools('iverilog', 'vvp')
    p = run(['rtl/tb/run.py', '--netlist', str(tmp_path / 'none.v'), '--signoff'],
            env={**os.environ, 'SIGNOFF_DIR': str(tmp_path)})
    assert p.returncode != 0
    assert 'seq_failures' not in p.stdout


def bench_on_edited_copy(tmp_path, file, old, new):
    """Run the sequence bench (RTL only) on a copy of rtl/ with one edit."""
    tools('iverilog', 'vvp')
    shutil.copytree(ROOT / 'rtl', tmp_path / 'rtl')
    f = tmp_path / 'rtl' / file
    text = f.read_text()
    assert text.count(old) == 1, f'{old!r} not found once in {file}'
    f.write_text(text.replace(old, new))
    work = tmp_path / 'work'
    work.mkdir()
    return run(['rtl/tb/run.py', '--rtl-only', '--rtl', str(tmp_path / 'rtl')],
               env={**os.environ, 'SIGNOFF_DIR': str(work)})


def test_bench_catches_a_short_preset_wait(tmp_path):
    """With the check's wait back at 8 cycles the bench must fail the wait check."""
    p = bench_on_edited_copy(tmp_path, 'hipq_seq.sv', 'T_PRESET = 32,', 'T_PRESET = 8, ')
    assert p.returncode != 0
    assert 'CHECK counts wait 32 ref cycles' in p.stderr
    assert 'first search steps wait 32 ref cycles' in p.stderr
    assert p.stdout.strip() != 'seq_failures = 0'


def test_bench_catches_a_lock_on_a_dead_fb(tmp_path):
    """With fb always read as live, a stalled ring with wide low is declared
    LOCKED: the bench must fail the stall cases."""
    p = bench_on_edited_copy(tmp_path, 'hipq_seq.sv', "assign fb_live = (quiet != 4'(T_DEAD));",
                             "assign fb_live = 1'b1;")
    assert p.returncode != 0
    assert 'stall in LOCKING, wide low: never LOCKED' in p.stderr
    assert 'stall in LOCKED, no stuck: RESTART' in p.stderr


def test_bench_catches_an_extra_search_regranted_at_once(tmp_path):
    """With the extra search granted again on reaching LOCKED (the LOCKING
    cycles no longer summed), a lock lost at once loops: the bench must fail."""
    p = bench_on_edited_copy(tmp_path, 'hipq_seq.sv', "tmr_n = '0;   hist_n = '0;",
                             "tmr_n = '0;   hist_n = '0;   researched_n = 1'b0;   tl_n = '0;")
    assert p.returncode != 0
    assert 'a lock lost at once' in p.stderr


def test_bench_catches_an_end_code_that_fails_on_its_margin(tmp_path):
    """Without the end-code rule (an end code whose counts bracket W ends in
    CAL_FAIL on a short margin) the bench must fail the three lock cases at
    the bank's ends."""
    p = bench_on_edited_copy(tmp_path, 'hipq_seq.sv', 'if (chk_pass || (chk_end && chk_reach)) begin',
                             'if (chk_pass) begin')
    assert p.returncode != 0
    assert 'top 1.3 % past the target' in p.stderr
    assert 'bottom 1.3 % under the target' in p.stderr
    assert 'short top after the move' in p.stderr


def test_bench_catches_an_end_code_closed_out_of_reach(tmp_path):
    """With every end code closing whatever its counts, a target out of the
    bank's reach closes the loop: the bench must fail the cases 2 % past the
    ends, which want CAL_FAIL from CHECK."""
    p = bench_on_edited_copy(tmp_path, 'hipq_seq.sv',
                             "chk_reach = (c_lo <= CW'(W_LAST)) && (cnt_res >= CW'(W_LAST));",
                             "chk_reach = 1'b1;")
    assert p.returncode != 0
    assert 'top 2 % short of the target' in p.stderr
    assert 'bottom 2 % above the target' in p.stderr
