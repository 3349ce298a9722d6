"""Read the Yosys log and cell statistics of hipq_ctrl's synthesis.

    python3 rtl/check_synth_log.py build/rtl/synth.log build/rtl/hipq_ctrl.stat

Prints cells, flops, latches and unexplained warnings as `name = number` and
exits non-zero when the log is missing or incomplete, shows an error, a latch
or a warning that doc/logic.md does not explain (EXPLAINED below), or when
the statistics cannot be read.
"""
import re
import sys

# Warnings that the synthesis leaves, each explained in doc/logic.md
# (section "Synthesis"). Anything else fails.
EXPLAINED = [
    # ABC reads the Liberty file and notes the multi-output cells (full and
    # half adders) that its mapper cannot use; nothing in the design is lost.
    re.compile(r'^ABC: Warning: Detected \d+ multi-output cells'),
    # ABC's default script runs sequential clean-up (scorr) on the
    # combinational logic that Yosys hands it, which has no flops.
    re.compile(r'^ABC: Warning: The network is combinational'),
]

LATCH_CELL = re.compile(r'sky130_fd_sc_hd__(dlx|dlr|dlclkp|sdlclkp)\w*')
FLOP_CELL = re.compile(r'sky130_fd_sc_hd__(df|edf|sdf|dfbb)\w*')


class SynthCheckError(Exception):
    pass


def read_log(text):
    """Return (warnings_unexplained, latch_lines) from a Yosys log; raise on an
    incomplete or failed run."""
    lines = text.splitlines()
    if not any(l.startswith('End of script.') for l in lines):
        raise SynthCheckError('log has no "End of script." line: the run did not finish')
    for l in lines:
        if re.search(r'\bERROR\b', l):
            raise SynthCheckError('error in log: ' + l.strip())
    unexplained = []
    latches = []
    for l in lines:
        s = l.strip()
        if re.search(r'\bLatch inferred\b', s) and not s.startswith('No latch'):
            latches.append(s)
        if re.search(r'warning', s, re.IGNORECASE):
            # slang's summary line, "Build succeeded: 0 errors, 0 warnings"
            m = re.match(r'^Build succeeded: (\d+) errors?, (\d+) warnings?$', s)
            if m:
                if int(m.group(2)) != 0:
                    unexplained.append(s)
                continue
            if not any(p.search(s) for p in EXPLAINED):
                unexplained.append(s)
    return unexplained, latches


def read_stat(text):
    """Return (cells, flops, latches) from `stat -liberty` output."""
    m = re.search(r'^\s*(\d+)\s+\S+\s+cells\s*$', text, re.MULTILINE)
    if not m:
        raise SynthCheckError('statistics have no cell count')
    cells = int(m.group(1))
    flops = latches = 0
    rows = re.findall(r'^\s*(\d+)\s+\S+\s+(sky130_fd_sc_hd__\w+)\s*$', text, re.MULTILINE)
    if not rows:
        raise SynthCheckError('statistics list no sky130_fd_sc_hd cell')
    if sum(int(n) for n, _ in rows) != cells:
        raise SynthCheckError('cell rows do not add up to the cell count')
    for n, name in rows:
        if LATCH_CELL.fullmatch(name):
            latches += int(n)
        elif FLOP_CELL.fullmatch(name):
            flops += int(n)
    return cells, flops, latches


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            log = f.read()
        with open(argv[2]) as f:
            stat = f.read()
        unexplained, latch_lines = read_log(log)
        cells, flops, latches = read_stat(stat)
    except (OSError, SynthCheckError) as e:
        print('check_synth_log: ' + str(e), file=sys.stderr)
        return 1
    for w in unexplained:
        print('unexplained warning: ' + w, file=sys.stderr)
    for l in latch_lines:
        print('latch: ' + l, file=sys.stderr)
    latches += len(latch_lines)
    print(f'cells = {cells}')
    print(f'flops = {flops}')
    print(f'latches = {latches}')
    print(f'warnings_unexplained = {len(unexplained)}')
    return 1 if (latches or unexplained) else 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
