"""Unit bench of hipq_ctrl's sequence (rtl/tb/seq_tb.sv) in Icarus.

    python3 rtl/tb/run.py [--rtl-only] [--netlist FILE] [--signoff]

Runs the bench on the RTL and on the netlist that rtl/synth.tcl makes (the
kit's cell models, -DFUNCTIONAL -DUNIT_DELAY=#1), then the netlist beside the
RTL with zero cell delays (rtl/tb/seq_cmp.sv), output for output at every
falling ref edge. Prints `seq_failures = K`, the failed checks of both runs
plus the cycles where netlist and RTL differ, and exits non-zero when K is not
0 or a run could not be made or read. With --signoff (the seq bench of
signoff/hipq.toml, which judges K itself) it exits 0 once K is read and
non-zero only when a run could not be made or read. A design aid around a
trivial behavioural ring, not the project's model.
"""
import argparse
import os
import re
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, ROOT)
from hipq import hdl  # noqa: E402
TB = os.path.join(ROOT, 'rtl', 'tb', 'seq_tb.sv')
RTL = ['hipq_sync2', 'hipq_rstsync', 'hipq_fbcount', 'hipq_refwatch',
       'hipq_freeze', 'hipq_regs', 'hipq_seq', 'hipq_ctrl']
# the bench's own second watch instance is RTL in both runs
WATCH = ['hipq_sync2', 'hipq_refwatch']
LINE = re.compile(r'^SEQ_TEST checks=(\d+) failures=(\d+)$')
CMP = re.compile(r'^SEQ_COMPARE compared=(\d+) mismatches=(\d+)$')
CMP_TB = os.path.join(ROOT, 'rtl', 'tb', 'seq_cmp.sv')
MIN_COMPARED = 10000
MIN_CHECKS = 170
TIMEOUT_S = 600


class SeqBenchError(hdl.HdlError):
    pass


def parse_result(text):
    """Return (checks, failures) from the bench's output; raise unless it
    holds exactly one result line with at least MIN_CHECKS checks."""
    hits = [m for m in (LINE.match(l.strip()) for l in text.splitlines()) if m]
    if len(hits) != 1:
        raise SeqBenchError(f'{len(hits)} result lines, expected 1')
    checks, failures = int(hits[0].group(1)), int(hits[0].group(2))
    if checks < MIN_CHECKS:
        raise SeqBenchError(f'{checks} checks ran, expected at least {MIN_CHECKS}')
    return checks, failures


def parse_compare(text):
    """Return the mismatch count of a comparison run; raise unless it holds
    exactly one comparison line over at least MIN_COMPARED cycles."""
    hits = [m for m in (CMP.match(l.strip()) for l in text.splitlines()) if m]
    if len(hits) != 1:
        raise SeqBenchError(f'{len(hits)} comparison lines, expected 1')
    if int(hits[0].group(1)) < MIN_COMPARED:
        raise SeqBenchError(f'{hits[0].group(1)} cycles compared, expected at least {MIN_COMPARED}')
    return int(hits[0].group(2))


def run(cmd, cwd, env=None):
    return hdl.run(cmd, cwd, env, TIMEOUT_S, SeqBenchError)


def simulate(sources, defines, work, tag):
    vvp = os.path.join(work, f'seq_{tag}.vvp')
    run(['iverilog', '-g2012', *[f'-D{d}' for d in defines], '-o', vvp, TB, *sources],
        cwd=work)
    out = run(['vvp', '-n', vvp], cwd=work)
    for l in out.splitlines():
        if l.startswith(('FAIL', 'cold start', 'ref back')):
            print(f'{tag}: {l}', file=sys.stderr)
    checks, failures = parse_result(out)
    print(f'{tag}: {checks} checks, {failures} failed', file=sys.stderr)
    return failures


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('--rtl-only', action='store_true')
    ap.add_argument('--netlist')
    ap.add_argument('--rtl', default=os.path.join(ROOT, 'rtl'),
                    help='folder of the RTL to run (a patched copy, for the fault)')
    ap.add_argument('--signoff', action='store_true',
                    help='exit 0 once the count is read: signoff judges it')
    args = ap.parse_args(argv)
    tmp = None if os.environ.get('SIGNOFF_DIR') else tempfile.TemporaryDirectory(prefix='hipq_seq_')
    work = os.environ.get('SIGNOFF_DIR') or tmp.name
    try:
        hdl.need_tools(['iverilog', 'vvp'] + ([] if args.rtl_only or args.netlist else ['yosys']),
                       SeqBenchError)
        rtl = [os.path.join(args.rtl, m + '.sv') for m in RTL]
        hdl.need_files(rtl + ([args.netlist] if args.netlist and not args.rtl_only else []),
                       SeqBenchError)
        total = simulate(rtl, [], work, 'rtl')
        if not args.rtl_only:
            if args.netlist:
                net = os.path.abspath(args.netlist)
            else:
                if os.path.abspath(args.rtl) != os.path.join(ROOT, 'rtl'):
                    raise SeqBenchError('--rtl names another folder: give --rtl-only or --netlist')
                net = hdl.synthesise(work, SeqBenchError)
            srcs = [net] + [os.path.join(args.rtl, m + '.sv') for m in WATCH] + \
                   hdl.kit_cells(SeqBenchError)
            hdl.need_files(srcs, SeqBenchError)
            total += simulate(srcs, ['FUNCTIONAL', 'UNIT_DELAY=#1'], work, 'netlist')
            # the netlist beside the RTL: its module renamed hipq_ctrl_gl
            with open(net) as f:
                text = f.read()
            renamed, n = re.subn(r'^module hipq_ctrl\b', 'module hipq_ctrl_gl', text, flags=re.M)
            if n != 1:
                raise SeqBenchError('netlist holds no module hipq_ctrl')
            gl = os.path.join(work, 'hipq_ctrl_gl.v')
            with open(gl, 'w') as f:
                f.write(renamed)
            vvp = os.path.join(work, 'seq_cmp.vvp')
            run(['iverilog', '-g2012', '-DFUNCTIONAL', '-DUNIT_DELAY=', '-o', vvp, TB, CMP_TB, *rtl, gl,
                 *srcs[-2:]], cwd=work)
            out = run(['vvp', '-n', vvp], cwd=work)
            for l in out.splitlines():
                if l.startswith('MISMATCH'):
                    print(f'compare: {l}', file=sys.stderr)
            parse_result(out)
            k = parse_compare(out)
            n = CMP.match([l for l in out.splitlines() if l.startswith('SEQ_COMPARE')][0]).group(1)
            print(f'compare: netlist and RTL differ at {k} of {n} cycles', file=sys.stderr)
            total += k
    except SeqBenchError as e:
        print(f'sequence bench failed: {e}', file=sys.stderr)
        return 1
    finally:
        if tmp is not None:
            tmp.cleanup()
    print(f'seq_failures = {total}')
    return exit_status(total, args.signoff)


def exit_status(failures, signoff):
    """Non-zero for failures, unless signoff judges the printed count."""
    return 1 if failures and not signoff else 0


if __name__ == '__main__':
    sys.exit(main())
