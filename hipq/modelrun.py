"""Compile and run HIPQ's SystemVerilog model around the logic (Icarus), and
read what its harness prints.

The harness (benches/sv/hipq_tb.sv) runs one case a process and prints
`name = value` lines, a `FAIL: text` line for each failed check or
assertion, and `assert_failures = K` at its end; the step case writes a
trace of `k t_ref_s fb_minus_ref_s` lines. Nothing here turns a missing tool,
a compile error, a $fatal, a run that did not finish, a garbled line or a
missing figure into a number: each raises ModelError. FAIL lines and
assertion failures are returned, for the bench to count.
"""

from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FILELIST = "model/model.f"
HARNESS = "benches/sv/hipq_tb.sv"


class ModelError(RuntimeError):
    """The model could not be compiled or run, or its output is unusable."""


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def compile_model(workdir, root=ROOT):
    """iverilog -g2012 -o sim.vvp -f model/model.f rtl/*.sv
    benches/sv/hipq_tb.sv, run from the project's root; returns the path of
    sim.vvp in workdir. Any message with 'error' in it, or a non-zero exit,
    raises ModelError with the compiler's output."""
    root = Path(root)
    workdir = Path(workdir)
    iverilog = _tool("iverilog")
    rtl = sorted(str(p.relative_to(root)) for p in (root / "rtl").glob("*.sv"))
    for need in (FILELIST, HARNESS):
        if not (root / need).is_file():
            raise ModelError(f"{need} is missing")
    if not rtl:
        raise ModelError("rtl/ holds no .sv file")
    out = workdir / "sim.vvp"
    if out.exists():
        out.unlink()
    cmd = [iverilog, "-g2012", "-o", str(out), "-I", str(root / "benches" / "sv"),
           "-f", FILELIST] + rtl + [HARNESS]
    proc = subprocess.run(cmd, cwd=root, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    (workdir / "compile.log").write_text(" ".join(cmd) + "\n" + text)
    bad = [ln for ln in text.splitlines() if re.search(r"\berror\b|I give up", ln, re.I)]
    if proc.returncode != 0 or bad or not out.is_file():
        shown = "\n  ".join((bad or text.splitlines())[:10])
        raise ModelError(f"iverilog failed (exit {proc.returncode}):\n  {shown}")
    return out


@dataclass
class CaseResult:
    case: str
    figures: dict = field(default_factory=dict)   # name: text as printed
    fails: list = field(default_factory=list)     # the text of each FAIL line
    assert_failures: int = 0
    trace: list | None = None                     # [(k, t_ref_s, fb_minus_ref_s)]
    log: str = ""

    def figure(self, name):
        """A printed figure as a finite float; a missing or non-numeric one
        raises ModelError."""
        if name not in self.figures:
            raise ModelError(f"case {self.case}: no figure {name}")
        try:
            value = float(self.figures[name])
        except ValueError as exc:
            raise ModelError(f"case {self.case}: {name} = {self.figures[name]!r} "
                             "is not a number") from exc
        if not math.isfinite(value):
            raise ModelError(f"case {self.case}: {name} = {self.figures[name]} is not finite")
        return value

    @property
    def failures(self):
        """FAIL lines and assertion failures: the larger of the two counts
        (an assertion prints its own FAIL line)."""
        return max(len(self.fails), self.assert_failures)


_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
_FAIL = re.compile(r"^FAIL: (.+)$")
# what Icarus itself prints around a run, and the harness's PASS lines
_OTHER = (re.compile(r"^PASS \S"), re.compile(r"^VCD info: "),
          re.compile(r"^\S+:\d+: \$finish called at "),
          re.compile(r"^\S+:\d+: \$stop called at "))


def parse_output(text, case="?"):
    """The harness's stdout as a CaseResult. A line with ' = ' that is not
    exactly `name = value`, a FAIL line without its text, a name printed
    twice with two values, a FATAL or ERROR from the simulator, or no
    `assert_failures` line (a run that did not finish) raises ModelError.
    Lines the harness prints for people (anything else) are kept in the log
    only."""
    res = CaseResult(case=case, log=text)
    finished = False
    for no, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith(("FATAL", "ERROR", "Error", "error")) or "$fatal" in line:
            raise ModelError(f"case {case}, line {no}: the simulator stopped: {line}")
        if line.startswith("FAIL"):
            m = _FAIL.match(line)
            if not m:
                raise ModelError(f"case {case}, line {no}: garbled FAIL line: {line!r}")
            res.fails.append(m.group(1))
            continue
        if any(p.match(line) for p in _OTHER):
            continue
        if " = " in line or line.endswith(" =") or "=" in line.split()[0]:
            m = _FIGURE.match(line)
            if not m:
                raise ModelError(f"case {case}, line {no}: garbled figure line: {line!r}")
            name, value = m.groups()
            if name == "assert_failures":
                if not re.fullmatch(r"\d+", value):
                    raise ModelError(f"case {case}, line {no}: assert_failures = {value!r}")
                if finished and int(value) != res.assert_failures:
                    raise ModelError(f"case {case}: assert_failures printed twice, "
                                     f"{res.assert_failures} and {value}")
                res.assert_failures = int(value)
                finished = True
                continue
            if name in res.figures and res.figures[name] != value:
                raise ModelError(f"case {case}: {name} printed twice, "
                                 f"{res.figures[name]} and {value}")
            res.figures[name] = value
    if not finished:
        raise ModelError(f"case {case}: no assert_failures line: the run did not finish")
    return res


def read_trace(path):
    """The step case's trace: `k t_ref_s fb_minus_ref_s` a line, k rising by
    one, times rising. Returns [(k, t, e)]; a garbled, empty or missing
    trace raises ModelError."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as exc:
        raise ModelError(f"trace {path}: cannot read: {exc}") from exc
    rows = []
    for no, raw in enumerate(lines, 1):
        s = raw.split("#", 1)[0].split()
        if not s:
            continue
        if len(s) != 3:
            raise ModelError(f"trace {path}:{no}: expected `k t_ref_s fb_minus_ref_s`: {raw!r}")
        try:
            k, t, e = int(s[0]), float(s[1]), float(s[2])
        except ValueError as exc:
            raise ModelError(f"trace {path}:{no}: not numbers: {raw!r}") from exc
        if not (math.isfinite(t) and math.isfinite(e)):
            raise ModelError(f"trace {path}:{no}: not finite: {raw!r}")
        if rows and (k != rows[-1][0] + 1 or t <= rows[-1][1]):
            raise ModelError(f"trace {path}:{no}: k or time does not rise: {raw!r}")
        rows.append((k, t, e))
    if len(rows) < 2:
        raise ModelError(f"trace {path}: fewer than two cycles")
    return rows


def run_case(vvp, fit_path, case, workdir, trace=False, reader=None, **args):
    """vvp -n sim.vvp +fit=PATH +case=NAME [+key=value ...]; returns its
    CaseResult (with the trace read back when trace is set, by reader, or
    read_trace when none is given). A non-zero exit raises ModelError."""
    vvp_tool = _tool("vvp")
    workdir = Path(workdir)
    tag = "_".join([case] + [f"{k}{v}" for k, v in sorted(args.items())])
    tag = re.sub(r"[^\w.+-]", "_", tag)
    cmd = [vvp_tool, "-n", str(vvp), f"+fit={fit_path}", f"+case={case}"]
    for key, value in sorted(args.items()):
        cmd.append(f"+{key}={value}")
    tpath = None
    if trace:
        tpath = workdir / f"trace_{tag}.txt"
        if tpath.exists():
            tpath.unlink()
        cmd.append(f"+trace={tpath}")
    proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True,
                          errors="replace", stdin=subprocess.DEVNULL)
    text = proc.stdout + proc.stderr
    (workdir / f"model_{tag}.log").write_text(" ".join(cmd) + "\n" + text)
    if proc.returncode != 0:
        last = "\n  ".join(text.splitlines()[-6:])
        raise ModelError(f"case {case} {args}: vvp exited with {proc.returncode}:\n  {last}")
    res = parse_output(proc.stdout, case)
    if trace:
        res.trace = (reader or read_trace)(tpath)
    return res


def agreement(transistor, model, step):
    """The model's agreement with the transistor loop: the largest
    |model - transistor| of fb - ref at the PFD over the transistor trace's
    reference cycles, as a percentage of |step|. Both traces are
    [(k, t_ref, fb_minus_ref)] with k counted from the first cycle after
    closing; every transistor cycle needs the model's cycle of the same k.
    Returns (percent, k of the largest difference)."""
    step = float(step)
    if not math.isfinite(step) or step == 0:
        raise ModelError(f"the phase step is {step}: no share can be formed")
    if not transistor:
        raise ModelError("the transistor trace is empty")
    m = {}
    for k, _, e in model:
        if k in m:
            raise ModelError(f"the model's trace has cycle {k} twice")
        m[k] = float(e)
    worst, at = -1.0, None
    for k, _, e in transistor:
        if k not in m:
            raise ModelError(f"the model's trace has no cycle {k}")
        d = abs(m[k] - float(e))
        if not math.isfinite(d):
            raise ModelError(f"cycle {k}: not a finite difference")
        if d > worst:
            worst, at = d, k
    return 100.0 * worst / abs(step), at
