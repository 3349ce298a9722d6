"""Fail the build when xschem wrote no usable subcircuit for a cell.

xschem exits 0 even when a symbol is missing, so the netlist itself is read:
it must define .subckt NAME ... .ends, and every element must be a kit device
(X... sky130_fd_pr__*) or an estimated wire capacitor (C...).
"""
import re
import sys


def check(path, name):
    try:
        text = open(path).read()
    except OSError as err:
        raise SystemExit(f"{path}: no netlist ({err})")
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    if not any(re.match(rf"\.subckt\s+{re.escape(name)}\s", ln, re.I) for ln in lines):
        raise SystemExit(f"{path}: no .subckt {name}")
    if not any(ln.lower().startswith(".ends") for ln in lines):
        raise SystemExit(f"{path}: no .ends")
    bad = []
    for ln in lines:
        if ln[0] in ".+":
            continue
        kind = ln[0].upper()
        if kind == "X" and "sky130_fd_pr__" in ln:
            continue
        if kind == "C":
            continue
        bad.append(ln)
    if bad:
        raise SystemExit(f"{path}: not a kit device or wire estimate: {bad[0]}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: check_netlist.py NETLIST CELL")
    check(sys.argv[1], sys.argv[2])
