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
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..', '..'))
sys.path.insert(0, ROOT)
from hipq import hdl  # noqa: E402
TB = os.path.join(ROOT, 'benches', 'reset', 'reset_tb.sv')
RTL = ['hipq_sync2', 'hipq_rstsync', 'hipq_fbcount', 'hipq_refwatch',
       'hipq_freeze', 'hipq_regs', 'hipq_seq', 'hipq_ctrl']
# 20 output bits and reg_rdata at 8 addresses, at two instants
BITS_PER_RUN = 2 * (20 + 8 * 8)
LINE = re.compile(r'^RESET_TEST fb=(running|stopped) checked=(\d+) unknown=(\d+)$')
TIMEOUT_S = 300


class ResetTestError(hdl.HdlError):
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
    return hdl.run(cmd, cwd, env, TIMEOUT_S, ResetTestError)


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

    tmp = None if os.environ.get('SIGNOFF_DIR') else tempfile.TemporaryDirectory(prefix='hipq_reset_')
    work = os.environ.get('SIGNOFF_DIR') or tmp.name
    try:
        hdl.need_tools(['iverilog', 'vvp'] + ([] if args.rtl_only or args.netlist else ['yosys']),
                       ResetTestError)
        total = 0
        rtl = [os.path.join(ROOT, 'rtl', m + '.sv') for m in RTL]
        for fb in ('running', 'stopped'):
            total += simulate(rtl, [], fb, work, 'rtl')
        if not args.rtl_only:
            lib = hdl.kit_cells(ResetTestError)
            net = (os.path.abspath(args.netlist) if args.netlist
                   else hdl.synthesise(work, ResetTestError))
            hdl.need_files([net], ResetTestError)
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
