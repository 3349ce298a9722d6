"""The reset test of hipq_ctrl in Icarus: prints `reset_unknowns = K`.

    python3 benches/reset/run.py [--rtl-only] [--netlist FILE]

Runs benches/reset/reset_tb.sv with fb running and with fb stopped, on the
RTL (rtl/*.sv) and on the netlist synthesised by rtl/synth.tcl with the kit's
cell models (sky130_fd_sc_hd/verilog, -DFUNCTIONAL -DUNIT_DELAY=#1). The
netlist is synthesised afresh into the work folder ($SIGNOFF_DIR, else a
temporary folder) unless --netlist names one. K is the sum of the output bits
found X or Z over every run. A missing tool, a failed synthesis, compile or
simulation, or a run that does not report all of its bits prints no figure
and exits non-zero.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
TB = os.path.join(ROOT, 'benches', 'reset', 'reset_tb.sv')
RTL = ['hipq_sync2', 'hipq_rstsync', 'hipq_fbcount', 'hipq_refwatch',
       'hipq_freeze', 'hipq_regs', 'hipq_seq', 'hipq_ctrl']
# 20 output bits and reg_rdata at 8 addresses, at two instants
BITS_PER_RUN = 2 * (20 + 8 * 8)
LINE = re.compile(r'^RESET_TEST fb=(running|stopped) checked=(\d+) unknown=(\d+)$')
TIMEOUT_S = 300


class ResetTestError(Exception):
    pass


def parse_result(text, fb):
    """Return the unknown count from one run's output; raise unless it holds
    exactly one result line for this fb case that checked every bit."""
    hits = [LINE.match(l.strip()) for l in text.splitlines()]
    hits = [m for m in hits if m]
    if len(hits) != 1:
        raise ResetTestError(f'{len(hits)} result lines in the run with fb {fb}, expected 1')
    m = hits[0]
    if m.group(1) != fb:
        raise ResetTestError(f'result is for fb {m.group(1)}, expected {fb}')
    if int(m.group(2)) != BITS_PER_RUN:
        raise ResetTestError(f'checked {m.group(2)} bits, expected {BITS_PER_RUN}')
    return int(m.group(3))


def run(cmd, cwd, env=None):
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ResetTestError(f'{cmd[0]}: {e}')
    if p.returncode != 0:
        raise ResetTestError(f'{" ".join(cmd[:2])} ... failed ({p.returncode}):\n'
                             + p.stdout[-2000:] + p.stderr[-2000:])
    return p.stdout


def synthesise(work):
    env = dict(os.environ, TMPDIR='/tmp', HIPQ_SYNTH_OUT=work)
    run(['yosys', '-q', '-c', os.path.join('rtl', 'synth.tcl'),
         '-l', os.path.join(work, 'synth.log')], cwd=ROOT, env=env)
    net = os.path.join(work, 'hipq_ctrl.syn.v')
    if not os.path.isfile(net):
        raise ResetTestError('synthesis wrote no netlist')
    return net


def simulate(sources, defines, fb, work, tag):
    vvp = os.path.join(work, f'reset_{tag}_{fb}.vvp')
    flags = [f'-D{d}' for d in defines] + (['-DFB_STOPPED'] if fb == 'stopped' else [])
    run(['iverilog', '-g2012', *flags, '-o', vvp, TB, *sources], cwd=work)
    out = run(['vvp', '-n', vvp], cwd=work)
    for l in out.splitlines():
        if l.startswith('unknown:'):
            print(f'{tag}: {l}', file=sys.stderr)
    k = parse_result(out, fb)
    print(f'{tag}, fb {fb}: {k} unknown of {BITS_PER_RUN} bits', file=sys.stderr)
    return k


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument('--rtl-only', action='store_true', help='skip the netlist')
    ap.add_argument('--netlist', help='a synthesised netlist to use instead of synthesising')
    args = ap.parse_args(argv)

    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        sys.exit('PDK_ROOT is not set: the kit\'s cell models are needed')
    cells = os.path.join(pdk, 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'verilog')
    tmp = None if os.environ.get('SIGNOFF_DIR') else tempfile.TemporaryDirectory(prefix='hipq_reset_')
    work = os.environ.get('SIGNOFF_DIR') or tmp.name
    try:
        tools = ['iverilog', 'vvp'] + ([] if args.rtl_only or args.netlist else ['yosys'])
        for t in tools:
            if shutil.which(t) is None:
                raise ResetTestError(f'missing tool: {t}')
        total = 0
        rtl = [os.path.join(ROOT, 'rtl', m + '.sv') for m in RTL]
        for fb in ('running', 'stopped'):
            total += simulate(rtl, [], fb, work, 'rtl')
        if not args.rtl_only:
            net = os.path.abspath(args.netlist) if args.netlist else synthesise(work)
            lib = [os.path.join(cells, 'primitives.v'), os.path.join(cells, 'sky130_fd_sc_hd.v')]
            for f in [net] + lib:
                if not os.path.isfile(f):
                    raise ResetTestError(f'missing file: {f}')
            for fb in ('running', 'stopped'):
                total += simulate([net] + lib, ['FUNCTIONAL', 'UNIT_DELAY=#1'], fb, work,
                                  'netlist')
    except ResetTestError as e:
        print(f'reset test failed: {e}', file=sys.stderr)
        return 1
    finally:
        if tmp is not None:
            tmp.cleanup()
    print(f'reset_unknowns = {total}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
