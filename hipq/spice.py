"""Running ngspice decks in batch mode and reading their logs.

run() raises SpiceError on any sign of a failed simulation, so that no bench
reads a figure from a run that did not finish; measured() reads one `.meas`
or `meas` result from the log. Session keeps one ngspice process open for a
bench whose next run depends on the last one's result, with the same check
on every block of commands.
"""

from __future__ import annotations

import itertools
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


class Session:
    """One ngspice process in pipe mode (`ngspice -p CIRCUIT`): the circuit
    is read once, so its mismatch is drawn once, and command blocks then run
    one after another in it, each sent only when the bench has read the
    last one's results (alter, tran, wrdata and destroy between runs).

    send(lines) writes a block and returns its console output once ngspice
    has worked through it (an echoed marker ends the block). It raises
    SpiceError when ngspice is missing or has exited, or when the block's
    output, or the reading of the circuit before the first block, shows a
    failure (log_problems). Everything ngspice prints, its commands echoed,
    goes to log_path. close() ends the process with `quit` and raises
    SpiceError on a non-zero exit; use it as a context manager, which kills
    the process when the bench fails on the way. No time limit.
    """

    def __init__(self, circuit_path, log_path, *, cwd=None, ngspice="ngspice"):
        circuit = os.path.abspath(os.fspath(circuit_path))
        self.log_path = os.path.abspath(os.fspath(log_path))
        if not os.path.isfile(circuit):
            raise SpiceError(f"{circuit}: no such circuit")
        self.circuit = circuit
        self._marks = itertools.count(1)
        self._log = open(self.log_path, "w", encoding="utf-8")
        try:
            self._proc = subprocess.Popen(
                [ngspice, "-p", circuit], cwd=cwd or os.path.dirname(circuit),
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                text=True, errors="replace", bufsize=1)
        except OSError as exc:
            self._log.close()
            raise SpiceError(f"cannot run {ngspice}: {exc}") from exc

    def send(self, lines) -> str:
        lines = list(lines)
        for line in lines:
            if "\n" in line or "\r" in line:
                raise SpiceError(f"a command must be one line: {line!r}")
        if self._proc.poll() is not None:
            raise SpiceError(f"{self.circuit}: ngspice has exited "
                             f"(code {self._proc.returncode}; log {self.log_path})")
        mark = f"@@block-{next(self._marks)}-done"
        try:
            self._proc.stdin.write("\n".join(lines + [f"echo {mark}"]) + "\n")
            self._proc.stdin.flush()
        except OSError as exc:
            raise SpiceError(f"{self.circuit}: cannot write to ngspice: {exc}") from exc
        out = []
        while True:
            line = self._proc.stdout.readline()
            if not line:
                self._write(out)
                raise SpiceError(f"{self.circuit}: ngspice ended inside a block "
                                 f"(log {self.log_path})")
            if line.strip() == mark:
                break
            out.append(line.rstrip("\n"))
        self._write(out)
        problems = log_problems("\n".join(out))
        if problems:
            shown = "\n  ".join(problems[:8])
            raise SpiceError(f"{self.circuit} failed (log {self.log_path}):\n  {shown}")
        return "\n".join(out)

    def _write(self, out):
        self._log.write("\n".join(out) + "\n")
        self._log.flush()

    def close(self) -> None:
        """quit, and raise SpiceError unless ngspice ends with code 0."""
        if self._proc.poll() is None:
            try:
                rest, _ = self._proc.communicate("quit\n")
            except OSError as exc:
                raise SpiceError(f"{self.circuit}: cannot end ngspice: {exc}") from exc
            self._write(rest.splitlines())
        self._log.close()
        if self._proc.returncode != 0:
            raise SpiceError(f"{self.circuit}: ngspice exited with code "
                             f"{self._proc.returncode} (log {self.log_path})")

    def kill(self) -> None:
        if self._proc.poll() is None:
            self._proc.kill()
        self._proc.wait()
        if not self._log.closed:
            self._log.close()

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if kind is None:
            self.close()
        else:
            self.kill()
        return False
