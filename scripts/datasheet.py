#!/usr/bin/env python3
"""Write HIPQ's datasheet from a signoff run.

    datasheet.py [--root DIR] [--run DIR] [--record FILE] [--out FILE]

Reads the run folders build/signoff/hipq and build/signoff/hipq_ring
(spec/values.csv, report.json and the benches' logs under spec/BENCH/POINT/),
the run record build/signoff-run.txt that `make signoff` writes, the
configurations and signoff/pending at the recorded commit, and fills
scripts/datasheet_template.md. Anything missing or garbled stops it with
exit status 1 and the name of what is missing; nothing is left blank.
"""
import argparse
import csv
import hashlib
import json
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import run_record  # noqa: E402

MODELS = "hipq"
DRAWN = "hipq_ring"
TYPICAL = "tt"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# The benches' log lines read here. The benches print their figures as
# `name = number` on stdout, which lands in command.log with their stderr.
FIGURE_LINE = r"^{name} = (?P<value>[-+0-9.eE]+|nan|inf)\s*$"
LOG_LINES = {
    # loop bench, the ten transistor cycles (hipq.split.report_ten)
    "power_by_block": r"^ten transistor cycles: spur \S+ dBc \(slow phase trend removed\); power (?P<blocks>.+) mW; "
                      r"total (?P<total>[-0-9.]+) mW$",
    # jitter bench, one line a band it estimates (benches/jitter.py)
    "jitter_sources": r"^loop: unity gain at (?P<fc>[0-9.]+) MHz; rj (?P<rj>[0-9.]+) ps rms, "
                      r"10 kHz to 25 MHz; alone: (?P<sources>.+)$",
    # flow bench, one line a timed corner (benches/flow.py)
    "flow_slack": r"^\[\s*[0-9.]+ s\] (?P<corner>slow|fast): setup slack (?P<setup>[-0-9.]+) ns, "
                  r"hold slack (?P<hold>[-0-9.]+) ns$",
}
# the routed logic's die, from the flow's own metrics in the flow bench's folder
FLOW_METRICS = ("flow/logs/sky130hd/hipq_ctrl/base/6_report.json", "finish__design__die__area")
# printed figures with no row
JITTER_L1M = "ring_l1m_dbc"
FIRST_PULSE = ("first_pulse_ns_min", "first_pulse_ns_max")
POWER_BLOCKS = ("qbuf", "ring", "div", "cp", "bias", "pfd")
SIZES = (".area_um2", ".width_um", ".height_um", ".wiring_fF")

# Where each bench's figures come from. A figure of its own overrides its bench.
SOURCES = {
    "ring": ("extracted layout", "ring bench: the ring extracted, loaded by schematic hipq_qbuf"),
    "bank": ("extracted layout", "bank bench: the ring extracted, loaded by schematic hipq_qbuf"),
    "quad": ("extracted layout", "quad bench: the ring extracted, schematic hipq_qbuf into the lane loads"),
    "div": ("extracted layout", "div bench: the ring extracted, schematic hipq_qbuf and hipq_div"),
    "pump": ("schematic", "pump bench: schematic hipq_bias, hipq_cp and hipq_lf"),
    "model": ("model", "model bench: the model fitted at the corner, around the logic's RTL"),
    "logic": ("model", "logic bench: the logic's RTL around the model fitted at tt"),
    "logic.reset_unknowns": ("RTL and netlist", "reset test: RTL and synthesised netlist in Icarus"),
    "seq": ("RTL and netlist", "seq bench: the logic's unit bench around a behavioural ring, RTL and synthesised netlist in Icarus"),
    "flow": ("routed layout", "flow bench: the routed logic, extracted RC, slow and fast Liberty"),
    "flow.power_mw": ("routed layout", "flow bench: the routed logic at typical Liberty, vectorless"),
    "jitter": ("estimate", "jitter bench: extracted ring, schematic pump, filter and bias; reference ideal"),
    "loop": ("extracted layout", "loop bench, ten cycles on transistors alone: extracted ring, other blocks schematic"),
    "loop.lock_err_ps": ("schematic", "loop bench, settling run: schematic bias, PFD, pump and filter around a ring fitted to the extracted ring"),
    "loop.agree_err_pct": ("model", "loop bench: the model's step against the settling run"),
    "drawn": ("extracted layout", "drawn bench: the ring extracted alone, loaded by schematic hipq_qbuf"),
    "ring_drift": ("extracted layout", "ring_drift deck: the ring extracted, schematic hipq_qbuf into the lane loads, supply and temperature swung by the deck"),
    "hipq_ring.area_um2": ("layout", "the drawn ring's bounding box"),
    "goal": ("extracted and routed layouts", "the sum of the two rows above"),
}


# benches that simulate no analog corner, and size rows
CORNER_TEXT = {
    "flow": "none: slow and fast Liberty, held at tt",
    "logic": "none: the model fitted at tt",
    "logic.reset_unknowns": "none: Icarus",
    "seq": "none: Icarus",
    "size": "none: layout",
}


class DatasheetError(Exception):
    pass


# ---- the run's files -----------------------------------------------------------


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"missing {what}: {path}")
    return path.read_text(errors="replace")


def read_values(path):
    """[(row, where, value, unit, netlist)] from a run's spec/values.csv."""
    text = read_text(path, "values table")
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    out = []
    for n, cells in enumerate(lines[1:], 2):
        if len(cells) != len(VALUES_HEADER) or not cells[0] or not cells[1]:
            raise DatasheetError(f"{path}:{n}: garbled line: {','.join(cells)}")
        try:
            value = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{path}:{n}: value {cells[2]!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{n}: value {cells[2]} is not finite")
        out.append((cells[0], cells[1], value, cells[3], cells[4]))
    if not out:
        raise DatasheetError(f"{path}: no values")
    return out


def read_report(path):
    text = read_text(path, "signoff report")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as exc:
        raise DatasheetError(f"{path}: not JSON ({exc})")
    for key in ("name", "verdict", "figures", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r} section")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: no spec check")
    return report


def bench_log(run, bench, point):
    return read_text(Path(run) / "spec" / bench / point / "command.log", f"log of bench {bench} at {point}")


def printed_figure(text, name, where):
    found = re.findall(FIGURE_LINE.format(name=re.escape(name)), text, re.M)
    if not found:
        raise DatasheetError(f"figure {name} is missing from {where}")
    if len(found) > 1:
        raise DatasheetError(f"figure {name} is printed {len(found)} times in {where}")
    value = float(found[0])
    if not math.isfinite(value):
        raise DatasheetError(f"figure {name} in {where} is {found[0]}")
    return value


def log_lines(text, key, where):
    found = [m.groupdict() for m in re.finditer(LOG_LINES[key], text, re.M)]
    if not found:
        raise DatasheetError(f"the {key} line is missing from {where}")
    return found


def named_values(text, part, key, where):
    """{name: value} from a log's list 'name value, name value' (part: one item's pattern)."""
    out = {}
    for item in text.split(", "):
        m = re.fullmatch(part, item)
        if not m or m[1] in out:
            raise DatasheetError(f"garbled {key} part {item!r} in {where}")
        out[m[1]] = float(m[2])
    return out


def power_by_block(text, where):
    """{block: mW} and the total from the loop bench's ten-cycle power line."""
    found = log_lines(text, "power_by_block", where)
    if len(found) > 1:
        raise DatasheetError(f"the power_by_block line appears {len(found)} times in {where}")
    blocks = named_values(found[0]["blocks"], r"(\w+) ([0-9.]+)", "power_by_block", where)
    if sorted(blocks) != sorted(POWER_BLOCKS):
        raise DatasheetError(f"power_by_block in {where} names {sorted(blocks)}, not {sorted(POWER_BLOCKS)}")
    total = float(found[0]["total"])
    if abs(sum(blocks.values()) - total) > 0.0005 * (len(blocks) + 1):
        raise DatasheetError(f"power_by_block in {where}: the blocks add to {sum(blocks.values()):.3f}, "
                             f"not the total {total:.3f} mW")
    return blocks, total


def jitter_sources(text, rj_ps, where):
    """{source: ps} of the band whose rj the bench printed."""
    lines = [d for d in log_lines(text, "jitter_sources", where) if abs(float(d["rj"]) - rj_ps) < 0.0051]
    if len(lines) != 1:
        raise DatasheetError(f"{where}: {len(lines)} jitter_sources lines give rj {rj_ps:.3f} ps, not one")
    return named_values(lines[0]["sources"], r"(.+) ([0-9.]+) ps", "jitter_sources", where)


def flow_die_area(run):
    path = Path(run) / "spec" / "flow" / TYPICAL / FLOW_METRICS[0]
    text = read_text(path, "flow metrics")
    try:
        value = json.loads(text)[FLOW_METRICS[1]]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no {FLOW_METRICS[1]}")
    if not isinstance(value, (int, float)) or not value > 0:
        raise DatasheetError(f"{path}: {FLOW_METRICS[1]} is {value!r}")
    return float(value)


def flow_slacks(text, where):
    """{corner: (setup, hold)} from the flow bench's log, slow and fast."""
    out = {}
    for d in log_lines(text, "flow_slack", where):
        if d["corner"] in out:
            raise DatasheetError(f"the flow_slack line of {d['corner']} appears twice in {where}")
        out[d["corner"]] = (float(d["setup"]), float(d["hold"]))
    for corner in ("slow", "fast"):
        if corner not in out:
            raise DatasheetError(f"the flow_slack line of {corner} is missing from {where}")
    return out


# ---- the configuration and the record at the run's commit ---------------------


def git(root, *args, binary=False):
    run = subprocess.run(["git", *args], cwd=root, capture_output=True)
    if run.returncode != 0:
        raise DatasheetError(f"git {' '.join(args)}: {run.stderr.decode(errors='replace').strip()}")
    return run.stdout if binary else run.stdout.decode()


def at_commit(root, commit, path):
    """A file's bytes at the run's commit; it must equal the work tree's."""
    tracked = git(root, "ls-tree", "--name-only", commit, "--", path).strip()
    if tracked != path:
        raise DatasheetError(f"{path} is not in the run's commit {commit[:12]}")
    data = git(root, "show", f"{commit}:{path}", binary=True)
    here = Path(root) / path
    if not here.is_file() or here.read_bytes() != data:
        raise DatasheetError(f"{path} differs from its version at the run's commit {commit[:12]}")
    return data.decode()


def check_inputs(root, commit, report, name):
    """The run's inputs that git tracks must be those of the recorded commit.
    Returns the paths compared."""
    compared = set()
    for path, digest in sorted(report["inputs"].items()):
        tracked = git(root, "ls-tree", "--name-only", commit, "--", path).strip()
        if tracked != path:
            continue
        data = git(root, "show", f"{commit}:{path}", binary=True)
        if hashlib.sha256(data).hexdigest() != digest:
            raise DatasheetError(f"run {name}: input {path} is not the one of the recorded commit "
                                 f"{commit[:12]}: the run was made from another commit")
        compared.add(path)
    return compared


def spec_rows(config_text, limits_text, name):
    """{row: settings} with each row's corners, from a configuration and its limits."""
    try:
        config = tomllib.loads(config_text)
        limits = tomllib.loads(limits_text)
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{name}: {exc}")
    corners = [c["name"] for c in limits.get("corner", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{name}: no {TYPICAL} corner")
    rows = {}
    for row in limits.get("spec", []) + config.get("spec", []):
        row = dict(row)
        row["corners"] = [TYPICAL] if row.get("samples") else row.get("corners", corners)
        rows[row["name"]] = row
    goals = [g for g in limits.get("goal", []) + config.get("goal", [])]
    return rows, corners, goals


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def parse_pending(text):
    """[(key, reason)] of signoff/pending."""
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise DatasheetError(f"signoff/pending:{n}: {parts[0]} has no reason")
        out.append((parts[0], parts[1].strip()))
    if not out:
        raise DatasheetError("signoff/pending lists nothing")
    return out


# ---- one configuration's run ---------------------------------------------------


class Run:
    def __init__(self, root, run_dir, name, commit):
        self.name, self.dir = name, Path(run_dir) / name
        self.report = read_report(self.dir / "report.json")
        if self.report["name"] != name:
            raise DatasheetError(f"{self.dir}/report.json is the report of {self.report['name']}, not {name}")
        self.values = read_values(self.dir / "spec" / "values.csv")
        config = at_commit(root, commit, f"signoff/{name}.toml")
        limits = at_commit(root, commit, f"signoff/{name}.limits.toml")
        self.rows, self.corners, self.goals = spec_rows(config, limits, name)
        self.compared = check_inputs(root, commit, self.report, name)
        self.items = {i["name"]: i for i in self.report["checks"]["spec"].get("items", [])}
        self.stretch = {}
        for note in self.report["checks"]["spec"].get("notes", []):
            # signoff's words; the source column says what was simulated
            m = re.match(r"stretch row (\S+), ([^:]+?)(?: on the schematic)?:", note)
            if m:
                self.stretch[m[1]] = m[2]

    def bench(self, row):
        figure = self.rows[row]["figure"]
        return figure.split(".")[0]

    def source(self, row):
        figure = self.rows[row]["figure"]
        for key in (figure, figure.split(".")[0]):
            if key in SOURCES:
                return SOURCES[key]
        raise DatasheetError(f"no source is written for {figure} (row {row})")

    def is_size(self, row):
        return self.rows[row]["figure"].endswith(SIZES)

    def row_values(self, row):
        """{where: value} of a row, every corner it must hold present; a
        sampled row gives {where: [values]}."""
        if row not in self.rows:
            raise DatasheetError(f"{self.name}: no row {row} in the configuration")
        found = {}
        for name, where, value, _, _ in self.values:
            if name == row:
                found.setdefault(where, []).append(value)
        if not found:
            raise DatasheetError(f"{self.dir}/spec/values.csv has no value of row {row}")
        if self.rows[row].get("samples"):
            return found
        out = {}
        for where, values in found.items():
            if len(values) != 1:
                raise DatasheetError(f"{self.dir}/spec/values.csv: row {row} has {len(values)} values at {where}")
            out[where] = values[0]
        if not self.is_size(row):
            strange = [w for w in out if w not in self.corners]
            if strange:
                raise DatasheetError(f"{self.dir}/spec/values.csv: row {row} has a value at {strange[0]!r}, "
                                     "which is no corner")
            missing = [c for c in self.rows[row]["corners"] if c not in out]
            if missing:
                raise DatasheetError(f"{self.dir}/spec/values.csv: row {row} has no value at {', '.join(missing)}")
        worst = self.report["figures"].get(f"spec.{row}")
        if worst is None:
            raise DatasheetError(f"{self.dir}/report.json has no figure spec.{row}")
        if not any(math.isclose(worst, v, rel_tol=1e-9, abs_tol=1e-12) for v in out.values()):
            raise DatasheetError(f"report.json's spec.{row} ({worst}) is none of values.csv's values of that row")
        return out

    def status(self, row):
        if self.rows[row].get("stretch"):
            if row not in self.stretch:
                raise DatasheetError(f"{self.dir}/report.json has no verdict on stretch row {row}")
            return self.stretch[row] + " (stretch)"
        item = self.items.get(row)
        if item is None:
            raise DatasheetError(f"{self.dir}/report.json has no verdict on row {row}")
        return item_status(item)


def item_status(item):
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "open (pending)"
    return {"fail": "missed", "error": "error"}.get(item["status"], item["status"])


# ---- the page's parts ----------------------------------------------------------


def fmt(value):
    return f"{value:.5g}"


def spread(values):
    """(minimum, typical, maximum) of {corner: value}."""
    typ = fmt(values[TYPICAL]) if TYPICAL in values else "not run at tt"
    return fmt(min(values.values())), typ, fmt(max(values.values()))


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(str(c).replace("|", "\\|") for c in r) + " |" for r in rows]
    return "\n".join(lines)


def corner_list(values, order):
    return ", ".join(c for c in order if c in values) or ", ".join(values)


class Sheet:
    def __init__(self, root, run_dir, record):
        self.root = Path(root)
        try:
            self.rec = run_record.read(record)
        except run_record.RecordError as exc:
            raise DatasheetError(str(exc))
        commit = self.rec["commit"]
        self.models = Run(root, run_dir, MODELS, commit)
        self.drawn = Run(root, run_dir, DRAWN, commit)
        self.pending = parse_pending(at_commit(root, commit, "signoff/pending"))
        for run in (self.models, self.drawn):
            config = f"signoff/{run.name}.toml"
            if config not in self.rec["configs"]:
                raise DatasheetError(f"the run record has no line for {config}")
        if "build/layout/hipq_ring.gds" not in self.models.report["inputs"]:
            raise DatasheetError("the models run did not read build/layout/hipq_ring.gds: "
                                 "its ring was not the extracted layout")
        self.used = {MODELS: set(), DRAWN: set()}

    # a row of the characteristics table from a signoff row
    def row_line(self, label, run, row, values=None):
        values = run.row_values(row) if values is None else values
        self.used[run.name].add(row)
        source, how = run.source(row)
        lo, typ, hi = spread(values)
        figure = run.rows[row]["figure"]
        corners = CORNER_TEXT["size"] if run.is_size(row) else \
            CORNER_TEXT.get(figure, CORNER_TEXT.get(run.bench(row), corner_list(values, run.corners)))
        return [label, lo, typ, hi, limit_text(run.rows[row]), corners,
                source, f"{run.name}, {how}", run.status(row)]

    def figure_line(self, label, values, unit, limit, source, how, status="no row", corners=None):
        lo, typ, hi = spread(values)
        return [label, lo, typ, hi, f"{limit} {unit}".strip(), corners or corner_list(values, self.models.corners),
                source, f"{MODELS}, {how}", status]

    def quadrature(self, row="quadrature"):
        run = self.models
        samples = run.rows[row].get("samples")
        stat = run.rows[row].get("statistic")
        if not samples or stat != "3sigma":
            raise DatasheetError(f"row {row} is not a 3-sigma row of samples")
        found = run.row_values(row)
        if len(found) != 1:
            raise DatasheetError(f"row {row}: values at {sorted(found)}, not one sampled point")
        where, pair = next(iter(found.items()))
        if len(pair) != 2:
            raise DatasheetError(f"row {row}: {len(pair)} values at {where}, not mean - 3 sigma and mean + 3 sigma")
        figure = run.rows[row]["figure"].split(".")[1]
        errs = [printed_figure(bench_log(run.dir, run.bench(row), f"{TYPICAL}_sample_{k}"), figure,
                               f"{run.bench(row)} sample {k}") for k in range(1, samples + 1)]
        extra = Path(run.dir) / "spec" / run.bench(row) / f"{TYPICAL}_sample_{samples + 1}"
        if extra.exists():
            raise DatasheetError(f"{extra} is there: more samples than the row's {samples}")
        mean, sigma = statistics.mean(errs), statistics.stdev(errs)
        if abs(mean - sum(pair) / 2) > 1e-3 or abs(max(pair) - (mean + 3 * sigma)) > 1e-3:
            raise DatasheetError(f"row {row}: the samples' mean {mean:.4f} and sigma {sigma:.4f} "
                                 f"do not give values.csv's {pair}")
        self.used[MODELS].add(row)
        source, how = run.source(row)
        unit = run.rows[row].get("unit", "")
        return [
            [f"Quadrature error, {samples} mismatch samples (least, mean, greatest) ({unit})", fmt(min(errs)),
             fmt(mean), fmt(max(errs)), "each sample unbounded", TYPICAL, source, f"{MODELS}, {how}", "no row"],
            [f"Quadrature error, mean + 3 sigma of {samples} samples ({unit})", *[fmt(max(pair))] * 3,
             limit_text(run.rows[row]), TYPICAL, source, f"{MODELS}, {how}", run.status(row)],
        ]

    def loop_power(self):
        """{corner: ({block: mW}, total)} from the loop bench's logs."""
        out = {}
        for corner in self.models.rows["lock_corners"]["corners"]:
            text = bench_log(self.models.dir, "loop", corner)
            where = f"spec/loop/{corner}/command.log"
            blocks, total = power_by_block(text, where)
            printed = printed_figure(text, "power_mw", where)
            if abs(printed - total) > 0.0005:
                raise DatasheetError(f"{where}: power_mw {printed} is not the blocks' total {total}")
            out[corner] = (blocks, total)
        row = self.models.row_values("power")
        if abs(row[TYPICAL] - out[TYPICAL][1]) > 0.0005:
            raise DatasheetError(f"the power row's {row[TYPICAL]} is not the tt log's total {out[TYPICAL][1]}")
        return out

    def goal(self, name):
        run = self.models
        if name not in run.report["figures"]:
            raise DatasheetError(f"{run.dir}/report.json has no figure {name}")
        items = [i for i in run.report["checks"].get("goals", {}).get("items", []) if i["name"].split("/")[0] == name]
        if not items:
            raise DatasheetError(f"{run.dir}/report.json has no verdict on goal {name}")
        goal = next((g for g in run.goals if g["figure"] == name), None)
        if goal is None:
            raise DatasheetError(f"no [[goal]] {name} in the configuration")
        status = "met" if all(i["status"] == "pass" for i in items) else \
            next(item_status(i) for i in items if i["status"] != "pass")
        return run.report["figures"][name], limit_text(dict(goal, unit="mW")), status

    def characteristics(self):
        m, d = self.models, self.drawn
        lines = [
            self.row_line("Output frequency, lowest (band 0, vctl -0.8 V) (MHz)", m, "range_low"),
            self.row_line("Output frequency, highest (band 31, vctl +0.8 V) (MHz)", m, "range_high"),
            self.row_line("Drawn ring alone, lowest frequency (MHz)", d, "drawn_fmin"),
            self.row_line("Drawn ring alone, highest frequency (MHz)", d, "drawn_fmax"),
            self.row_line("Band overlap, least of adjacent bands (%)", m, "band_overlap"),
            self.row_line("Kvco/f at vctl = 0, least over the bands (1/V)", m, "kvco_low"),
            self.row_line("Kvco/f at vctl = 0, greatest over the bands (1/V)", m, "kvco_high"),
            self.row_line("Kvco/f local over the window, least (1/V)", m, "kvco_slope_low"),
            self.row_line("Kvco/f local over the window, greatest (1/V)", m, "kvco_slope_high"),
            *self.quadrature(),
            self.row_line("Lock error, last 20 reference cycles (ps)", m, "lock_corners"),
            self.row_line("Lock error at typical (ps)", m, "lock_typical"),
            self.row_line("Reference spur, 50 MHz sidebands (dBc)", m, "ref_spur"),
        ]
        jitter = m.row_values("jitter")
        corner = next(iter(jitter))
        text = bench_log(m.dir, "jitter", corner)
        where = f"spec/jitter/{corner}/command.log"
        l1m = printed_figure(text, JITTER_L1M, where)
        sources = jitter_sources(text, jitter[corner], where)
        src = ", ".join(f"{k} {v:.2f} ps" for k, v in sources.items())
        lines += [
            self.row_line(f"Random jitter, 10 kHz to 25 MHz at 800 MHz, estimate (ps); alone: {src}", m, "jitter"),
            self.row_line("Random jitter, stretch, estimate (ps)", m, "jitter_stretch"),
            self.figure_line("Ring phase noise L(1 MHz), free-running, estimate (dBc/Hz)", {corner: l1m},
                             "dBc/Hz", "budget -94", *SOURCES["jitter"]),
            self.row_line("Closed-loop bandwidth, least over bands and N (MHz)", m, "bandwidth_min"),
            self.row_line("Closed-loop bandwidth, greatest over bands and N (MHz)", m, "bandwidth_max"),
            self.row_line("Closed-loop peaking, greatest (dB)", m, "peaking"),
            self.row_line("Cold start to lock, band search included, worst N (us)", m, "cold_start"),
            self.row_line("Relock after 10 us of lost reference, worst N and phase (us)", m, "relock"),
            self.row_line("Relock, stretch (us)", m, "relock_stretch"),
        ]
        pulse = self.first_pulse()
        lines += [
            self.figure_line("First pump pulse after the reference returns, least (ns)",
                             {c: v[0] for c, v in pulse.items()}, "", "under two ring periods", *SOURCES["model"]),
            self.figure_line("First pump pulse after the reference returns, greatest (ns)",
                             {c: v[1] for c, v in pulse.items()}, "", "under two ring periods", *SOURCES["model"]),
            self.row_line("Model against the settling run, phase step (%)", m, "model_agreement"),
        ]
        power = self.loop_power()
        lines.append(self.figure_line("Analog power in lock, 800 MHz, four lane loads (mW)",
                                      {c: p[1] for c, p in power.items()}, "",
                                      limit_text(m.rows["power"]) + " at tt", *SOURCES["loop"],
                                      status=m.status("power")))
        self.used[MODELS].add("power")
        lines.append(self.row_line("Logic power, routed, 50 MHz (mW)", m, "logic_power"))
        total, limit, status = self.goal("total_power_mw")
        lines.append(["Total power, analog plus logic, tt (mW)", fmt(total), fmt(total), fmt(total), limit,
                      TYPICAL, SOURCES["goal"][0], f"{MODELS}, {SOURCES['goal'][1]}", status])
        lines += [
            self.row_line("Drawn ring area (um2)", d, "drawn_area", self.size_values(d, "drawn_area")),
            self.figure_line("Logic die area, routed (um2)", {TYPICAL: flow_die_area(m.dir)}, "", "reported",
                             "routed layout", "flow bench: the routed logic's die", corners=CORNER_TEXT["size"]),
            self.row_line("Ring devices, extracted netlist", m, "ring_devices"),
            self.row_line("Drawn ring devices", d, "drawn_devices"),
        ]
        slack = flow_slacks(bench_log(m.dir, "flow", TYPICAL), f"spec/flow/{TYPICAL}/command.log")
        self.slack = slack
        worst = m.row_values("slack_setup")[TYPICAL], m.row_values("slack_hold")[TYPICAL]
        if worst != (min(s for s, _ in slack.values()), min(h for _, h in slack.values())):
            raise DatasheetError(f"the flow's slack rows {worst} are not the worst of its corners {slack}")
        lines += [
            self.row_line("Logic setup slack, worst of slow and fast (ns)", m, "slack_setup"),
            self.row_line("Logic hold slack, worst of slow and fast (ns)", m, "slack_hold"),
            self.row_line("Logic routing violations", m, "route_violations"),
        ]
        self.power = power
        self.pulse = pulse
        head = ["figure", "min", "typ (tt)", "max", "limit", "corners", "source", "run", "status"]
        return table(head, lines)

    def size_values(self, run, row):
        found = run.row_values(row)
        if len(found) != 1:
            raise DatasheetError(f"row {row}: {len(found)} values, not one")
        return {TYPICAL: next(iter(found.values()))}

    def first_pulse(self):
        out = {}
        for corner in self.models.rows["cold_start"]["corners"]:
            text = bench_log(self.models.dir, "model", corner)
            where = f"spec/model/{corner}/command.log"
            out[corner] = tuple(printed_figure(text, name, where) for name in FIRST_PULSE)
            if out[corner][0] > out[corner][1]:
                raise DatasheetError(f"{where}: {FIRST_PULSE[0]} is above {FIRST_PULSE[1]}")
        return out

    def timing_table(self):
        rows = [[f"{corner} ({lib})", f"{self.slack[corner][0]:.4f}", f"{self.slack[corner][1]:.4f}"]
                for corner, lib in (("slow", "ss_100C_1v60, R and C x 1.11"), ("fast", "ff_n40C_1v95, R and C x 0.89"))]
        return table(["corner", "setup slack (ns)", "hold slack (ns)"], rows)

    def power_table(self):
        corners = [c for c in self.models.corners if c in self.power]
        rows = [[b] + [f"{self.power[c][0][b]:.3f}" for c in corners] for b in POWER_BLOCKS]
        rows.append(["total"] + [f"{self.power[c][1]:.3f}" for c in corners])
        return table(["block"] + corners, rows)

    def other_rows(self):
        lines = []
        for run in (self.models, self.drawn):
            for row in run.rows:
                if row in self.used[run.name]:
                    continue
                about = run.rows[row].get("about", row)
                values = run.row_values(row)
                if run.rows[row].get("samples"):
                    raise DatasheetError(f"sampled row {row} has no place in the datasheet")
                lines.append(self.row_line(f"{row}: {about}", run, row, values))
        if not lines:
            return "Every row of the run is in the table above."
        return table(["row", "min", "typ (tt)", "max", "limit", "corners", "source", "run", "status"], lines)

    def pending_table(self):
        return table(["open item", "best figure and reason"], self.pending)

    def header(self):
        r = self.rec
        ci = {"clean-clone": "CI's clean-clone run (.ci/run in a fresh clone)",
              "reused-tree": "a run of .ci/run in a tree that was not fresh",
              "no": "not CI's run (make test or make signoff by hand)"}[r["ci"]]
        times = ", ".join(f"{c} {s} s (exit {e})" for c, (s, e) in sorted(r["configs"].items()))
        told = len(self.models.compared | self.drawn.compared)
        check = (f"{told} of the run's inputs tracked by git match that commit" if told else
                 "none of the run's inputs is tracked by git, so the commit could not be checked against them")
        verdicts = ", ".join(f"signoff/{run.name}.toml SIGNOFF {run.report['verdict']}"
                             for run in (self.models, self.drawn))
        return (
            "This page is generated by scripts/datasheet.py (`make datasheet`) from "
            "scripts/datasheet_template.md and the signoff run in build/signoff. Edit the template, "
            "not this page.\n\n"
            f"| the run | read from the record and the reports |\n|---|---|\n"
            f"| commit | {r['commit']} (tree {r['tree']}; {check}) |\n"
            f"| started | {r['started'].replace('T', ' ').replace('Z', ' UTC')} |\n"
            f"| machine | {r['cpu']}, {r['cores']} cores; signoff/hipq.toml run with -j {r['jobs']} |\n"
            # HOME as make signoff starts: after pytest, whose tools write to it
            f"| kind of run | {ci}; HOME {r['home'].replace('-', ' ')} when signoff started |\n"
            f"| wall time | {times} |\n"
            f"| verdict | {verdicts} |"
        )

    def fill(self, template):
        parts = {
            "header": self.header(),
            "characteristics": self.characteristics(),
            "power_by_block": self.power_table(),
            "logic_timing": self.timing_table(),
            "other_rows": self.other_rows(),
            "pending": self.pending_table(),
        }
        cold = self.models.row_values("cold_start")
        rel = self.models.row_values("relock")
        parts["cold_start_worst"] = f"{fmt(max(cold.values()))} us"
        parts["relock_worst"] = f"{fmt(max(rel.values()))} us"
        lo = min(v[0] for v in self.pulse.values())
        hi = max(v[1] for v in self.pulse.values())
        parts["first_pulse_range"] = f"{fmt(lo)} to {fmt(hi)} ns"

        def put(m):
            if m[1] not in parts:
                raise DatasheetError(f"the template names {{{{{m[1]}}}}}, which the script does not write")
            return parts[m[1]]

        return re.sub(r"\{\{(\w+)\}\}", put, template)


def check_plots(template, doc_dir):
    """Each plot of the template exists, and the paragraph after it links a page that shows it."""
    for m in re.finditer(r"!\[[^\]]*\]\((plots/[\w.-]+\.png)\)\n\n(.+?)(?:\n\n|\Z)", template, re.S):
        if not (doc_dir / m[1]).is_file():
            raise DatasheetError(f"missing plot: {doc_dir / m[1]}")
        pages = re.findall(r"\]\(([\w.-]+\.md)\)", m[2])
        if not pages:
            raise DatasheetError(f"the text under {m[1]} names no page with its run")
        for page in pages:
            if m[1] not in read_text(doc_dir / page, "page"):
                raise DatasheetError(f"{page} does not show {m[1]}")


def write(root, run_dir, record, template, out):
    text = read_text(template, "template")
    check_plots(text, Path(root) / "doc")
    page = Sheet(root, run_dir, record).fill(text)
    Path(out).write_text(page)
    return page


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--run", help="folder of the run folders (default ROOT/build/signoff)")
    parser.add_argument("--record", help="run record (default ROOT/build/signoff-run.txt)")
    parser.add_argument("--template", default=str(Path(__file__).resolve().parent / "datasheet_template.md"))
    parser.add_argument("--out", default="doc/datasheet.md")
    a = parser.parse_args(argv)
    root = Path(a.root)
    try:
        write(root, a.run or root / "build/signoff", a.record or root / "build/signoff-run.txt",
              a.template, root / a.out)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {root / a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
