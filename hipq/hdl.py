"""Running the logic's SystemVerilog benches: Icarus and Yosys from Python.

Shared by the reset test (benches/reset/run.py) and the sequencer's unit
bench (rtl/tb/run.py). Every failure raises HdlError (each script's own
error class derives from it): a missing tool or file, a non-zero exit, a
time-out, a synthesis that wrote no netlist.
"""
import os
import shutil
import subprocess

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), '..'))


class HdlError(Exception):
    """A logic bench that cannot run, or whose tool failed."""


def need_tools(tools, err=HdlError):
    for t in tools:
        if shutil.which(t) is None:
            raise err(f'missing tool: {t}')


def need_files(files, err=HdlError):
    for f in files:
        if not os.path.isfile(f):
            raise err(f'missing file: {f}')


def kit_cells(err=HdlError):
    """The kit's functional models of sky130_fd_sc_hd, for a netlist run
    (with -DFUNCTIONAL -DUNIT_DELAY=...). PDK_ROOT must be set."""
    pdk = os.environ.get('PDK_ROOT')
    if not pdk:
        raise err("PDK_ROOT is not set: the kit's cell models are needed")
    cells = os.path.join(pdk, 'sky130A', 'libs.ref', 'sky130_fd_sc_hd', 'verilog')
    lib = [os.path.join(cells, 'primitives.v'), os.path.join(cells, 'sky130_fd_sc_hd.v')]
    need_files(lib, err)
    return lib


def run(cmd, cwd, env=None, timeout=600, err=HdlError):
    """Run a tool; its standard output, or err on a failure or time-out."""
    try:
        p = subprocess.run(cmd, cwd=cwd, env=env, capture_output=True, text=True,
                           timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise err(f'{cmd[0]}: {e}')
    if p.returncode != 0:
        raise err(f'{" ".join(cmd[:2])} ... failed ({p.returncode}):\n'
                  + p.stdout[-3000:] + p.stderr[-2000:])
    return p.stdout


def synthesise(work, err=HdlError):
    """rtl/synth.tcl (Yosys, read_slang) into `work`; the netlist's path."""
    env = dict(os.environ, TMPDIR='/tmp', HIPQ_SYNTH_OUT=work)
    run(['yosys', '-q', '-c', os.path.join('rtl', 'synth.tcl'),
         '-l', os.path.join(work, 'synth.log')], cwd=ROOT, env=env, err=err)
    net = os.path.join(work, 'hipq_ctrl.syn.v')
    if not os.path.isfile(net):
        raise err('synthesis wrote no netlist')
    return net
