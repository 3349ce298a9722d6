"""Running ngspice decks in batch mode and reading their logs.

run() raises SpiceError on any sign of a failed simulation, so that no bench
reads a figure from a run that did not finish; measured() reads one `.meas`
or `meas` result from the log.
"""

from __future__ import annotations

import os
import re
import subprocess

from hipq.measure import MeasureError


class SpiceError(RuntimeError):
    """ngspice failed, or its log shows a failed analysis or measurement."""


def log_problems(text: str) -> list[str]:
    """Lines of an ngspice log (or its console output) that mark a failure:
    a line starting with 'Error', 'simulation interrupted' (ngspice's
    'Simulation interrupted due to error!'), an aborted run ('Timestep too
    small' is followed by 'run simulation(s) aborted'), or a failed
    measurement ('... failed!' on a meas line)."""
    bad = []
    for line in text.splitlines():
        s = line.strip().lower()
        if (s.startswith("error")
                or s.startswith("simulation interrupted")
                or "simulation(s) aborted" in s
                or ("meas" in s and "failed" in s)):
            bad.append(line.strip())
    return bad


def run(deck_path, log_path, *, cwd=None, ngspice="ngspice") -> None:
    """Run `ngspice -b deck -o log`, with no time limit.

    The run's working directory is `cwd`, by default the deck's own
    directory (where the deck's wrdata files land). Raises SpiceError when
    ngspice is missing, exits non-zero, leaves no log, or the log or console
    shows a failure (see log_problems). Prints nothing.
    """
    deck = os.path.abspath(os.fspath(deck_path))
    log = os.path.abspath(os.fspath(log_path))
    if not os.path.isfile(deck):
        raise SpiceError(f"{deck}: no such deck")
    if cwd is None:
        cwd = os.path.dirname(deck)
    if os.path.exists(log):
        os.remove(log)    # a stale log must not pass for this run's
    try:
        proc = subprocess.run([ngspice, "-b", deck, "-o", log], cwd=cwd,
                              stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, errors="replace")
    except OSError as exc:
        raise SpiceError(f"cannot run {ngspice}: {exc}") from exc
    try:
        with open(log, encoding="utf-8", errors="replace") as fh:
            text = fh.read()
    except OSError as exc:
        raise SpiceError(f"{deck}: ngspice left no log {log}: {exc}") from exc
    problems = log_problems(text) + log_problems(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        problems.insert(0, f"ngspice exited with code {proc.returncode}")
    if problems:
        shown = "\n  ".join(problems[:8])
        raise SpiceError(f"{deck} failed (log {log}):\n  {shown}")


_RESULT = re.compile(r"^\s*(\S+)\s*=\s*(\S+)")


def measured(log_path, name: str) -> float:
    """The value of measurement `name` from an ngspice log: the one line
    `name = value ...` (ngspice writes meas names in lower case; the match
    ignores case). Raises MeasureError when the log is missing, the name is
    absent or appears twice (a deck run twice), or the value is not a
    finite number."""
    path = os.fspath(log_path)
    try:
        with open(path, encoding="utf-8", errors="replace") as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"{path}: cannot read: {exc}") from exc
    found = []
    for line in lines:
        m = _RESULT.match(line)
        if m and m.group(1).lower() == name.lower():
            found.append(m.group(2))
    if not found:
        raise MeasureError(f"{path}: no result for {name}")
    if len(found) > 1:
        raise MeasureError(f"{path}: {name} appears {len(found)} times")
    try:
        value = float(found[0])
    except ValueError as exc:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from exc
    if value != value or value in (float("inf"), float("-inf")):
        raise MeasureError(f"{path}: {name} = {found[0]} is not finite")
    return value
