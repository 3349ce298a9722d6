"""Tests of scripts/datasheet.py and scripts/run_record.py on a made-up run
(tests/cases/datasheet/): the configuration at a commit of a scratch git
repository, the run folders in signoff's layout, and a run record."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet as ds  # noqa: E402
import run_record as rr  # noqa: E402

TEMPLATE = ROOT / "scripts" / "datasheet_template.md"


def git(root, *args):
    return subprocess.run(["git", "-c", "user.name=test", "-c", "user.email=test@example.invalid", *args],
                          cwd=root, check=True, capture_output=True, text=True).stdout


def commit_all(root, message="made-up run"):
    git(root, "add", "-A")
    git(root, "commit", "-q", "-m", message)
    return git(root, "rev-parse", "HEAD").strip()


def record_text(commit, ci="clean-clone"):
    return (f"commit {commit}\ntree clean\nstarted 2026-12-22T04:07:00Z\ncores 8\njobs 8\n"
            f"cpu AMD EPYC 7B13\nci {ci}\nhome empty\n"
            "config signoff/hipq.toml 2454 0\nconfig signoff/hipq_ring.toml 256 0\n")


def recommit(root, path, text):
    """A later commit that changes one file, and a record that names it."""
    (root / path).write_text(text)
    commit = commit_all(root, f"change {path}")
    (root / "build/signoff-run.txt").write_text(record_text(commit))


@pytest.fixture
def project(tmp_path):
    """A work tree at a commit, its run folders and its run record."""
    root = tmp_path / "hipq"
    shutil.copytree(CASE / "tree", root)
    git(root, "init", "-q")
    commit = commit_all(root)
    (root / "doc").symlink_to(ROOT / "doc")
    shutil.copytree(CASE / "run", root / "build" / "signoff")
    (root / "build" / "signoff-run.txt").write_text(record_text(commit))
    return root


def generate(root, template=TEMPLATE):
    out = root / "datasheet.md"
    return ds.write(root, root / "build/signoff", root / "build/signoff-run.txt", template, out)


def fails(root, pattern, template=TEMPLATE):
    with pytest.raises(ds.DatasheetError, match=pattern):
        generate(root, template)


def row(page, label):
    """The cells of the table row whose first cell starts with label."""
    found = [ln for ln in page.splitlines() if ln.startswith("| " + label)]
    assert len(found) == 1, f"{len(found)} rows start with {label!r}"
    return [c.strip() for c in found[0].strip("|").split(" | ")]


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, f"{old!r} is in {path} {text.count(old)} times"
    path.write_text(text.replace(old, new))


def edit_report(root, change):
    path = root / REPORT
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


VALUES = "build/signoff/hipq/spec/values.csv"
REPORT = "build/signoff/hipq/report.json"


# ---- known answers --------------------------------------------------------------


def test_a_known_figure_lands_in_its_row_and_columns(project):
    page = generate(project)
    cells = row(page, "Output frequency, highest")
    assert cells[1:7] == ["824.4", "1047.5", "1382.8", "at least 800 MHz", "tt, ss_hot, ff_cold", "extracted layout"]
    assert cells[8] == "met"
    assert row(page, "Cold start")[1:4] == ["12.821", "17.181", "17.181"]
    assert row(page, "Relock, stretch")[-1] == "missed (stretch)"
    assert row(page, "Quadrature error, mean + 3 sigma")[2] == "5.8532"
    assert row(page, "Quadrature error, mean + 3 sigma")[-1] == "open (pending)"
    assert row(page, "Quadrature error, 3 mismatch")[1:4] == ["2.5", "3.2667", "4.2"]


def test_no_cell_of_a_table_is_blank(project):
    page = generate(project)
    rows = [ln for ln in page.splitlines() if ln.startswith("| ") and not ln.startswith("|---")]
    assert len(rows) > 60
    for line in rows:
        assert "|  |" not in line and "| |" not in line, line


def test_a_stretch_verdict_on_the_schematic_keeps_its_word(project):
    edit(project / REPORT, "stretch row jitter_stretch, missed:", "stretch row jitter_stretch, missed on the schematic:")
    assert row(generate(project), "Random jitter, stretch")[-1] == "missed (stretch)"


def test_figures_with_no_row_are_read_from_the_logs(project):
    page = generate(project)
    assert row(page, "Ring phase noise L(1 MHz)")[1:7] == ["-92.36", "not run at tt", "-92.36",
                                                           "budget -94 dBc/Hz", "ss_hot", "estimate"]
    assert row(page, "First pump pulse after the reference returns, least")[1:4] == ["0.18", "0.29", "0.41"]
    assert row(page, "First pump pulse after the reference returns, greatest")[1:4] == ["1.45", "1.9", "2.21"]
    assert row(page, "slow (")[1:] == ["0.3388", "0.2358"]
    assert row(page, "fast (")[1:] == ["1.6265", "0.1551"]
    assert row(page, "Logic setup slack")[5] == "none: slow and fast Liberty, held at tt"
    assert "alone: ring 9.43 ps, pump 0.50 ps, filter R 0.64 ps, bias 0.00 ps" in page
    assert row(page, "qbuf")[1:] == ["13.740", "13.579", "13.877"]
    assert row(page, "total")[1:] == ["16.501", "15.854", "17.507"]
    assert row(page, "Analog power in lock")[1:4] == ["15.854", "16.501", "17.507"]
    assert row(page, "Total power")[1:5] == ["17.929", "17.929", "17.929", "at most 20 mW"]
    assert row(page, "Logic die area")[1:6] == ["26837", "26837", "26837", "reported", "none: layout"]


@pytest.mark.parametrize("text, pattern", [
    (None, "missing flow metrics"),
    ('{"finish__design__core__area": 25399.4}', "no finish__design__die__area"),
    ('{"finish__design__die__area": "big"}', "is 'big'"),
    ('{"finish__design__die__area": 26837', "no finish__design__die__area"),
])
def test_a_missing_or_garbled_die_area_stops_it(project, text, pattern):
    path = project / LOGS / "flow/tt/flow/logs/sky130hd/hipq_ctrl/base/6_report.json"
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    fails(project, pattern)


def test_the_header_names_the_run(project):
    page = generate(project)
    commit = git(project, "rev-parse", "HEAD").strip()
    assert f"| commit | {commit} (tree clean; 1 of the run's inputs" in page
    assert "| started | 2026-12-22 04:07:00 UTC |" in page
    assert "| machine | AMD EPYC 7B13, 8 cores; signoff/hipq.toml run with -j 8 |" in page
    assert "CI's clean-clone run (.ci/run in a fresh clone); HOME empty when signoff started |" in page
    assert "signoff/hipq.toml 2454 s (exit 0)" in page
    assert "signoff/hipq.toml SIGNOFF OPEN, signoff/hipq_ring.toml SIGNOFF PASS" in page
    assert not re.search(r"\{\{\w+\}\}", page)


def test_every_other_row_is_listed(project):
    page = generate(project)
    for name in ("rail_stalls", "pump_current", "logic_bench", "logic_reset"):
        assert row(page, name + ":")
    assert row(page, "logic_reset:")[5] == "none: Icarus"
    assert row(page, "logic_bench:")[5] == "none: the model fitted at tt"
    assert row(page, "pump_current:")[1:6] == ["28.81", "28.81", "28.81", "25.9 to 31.6 uA", "tt"]


def test_every_pending_key_appears(project):
    page = generate(project)
    for key in ("hipq:spec:quadrature", "ring_phase_noise", "ci_time"):
        assert row(page, key)


def test_every_key_of_the_projects_pending_list_appears(project):
    recommit(project, "signoff/pending", (ROOT / "signoff/pending").read_text())
    page = generate(project)
    keys = [ln.split()[0] for ln in (ROOT / "signoff/pending").read_text().splitlines()
            if ln.strip() and not ln.startswith("#")]
    assert keys
    for key in keys:
        assert row(page, key)


# ---- min, typ and max in both orders ------------------------------------------------


def test_spread_in_both_orders():
    assert ds.spread({"tt": 2.0, "ss_hot": 5.0, "ff_cold": 1.0}) == ("1", "2", "5")
    assert ds.spread({"ff_cold": 5.0, "ss_hot": 1.0, "tt": 2.0}) == ("1", "2", "5")
    assert ds.spread({"ss_hot": 3.0}) == ("3", "not run at tt", "3")


def test_min_and_max_when_the_corners_swap(project):
    values = project / VALUES
    edit(values, "range_high,ss_hot,824.4", "range_high,ss_hot,TEMP")
    edit(values, "range_high,ff_cold,1382.8", "range_high,ff_cold,824.4")
    edit(values, "range_high,ss_hot,TEMP", "range_high,ss_hot,1382.8")
    lines = values.read_text().splitlines()
    values.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    cells = row(generate(project), "Output frequency, highest")
    assert cells[1:4] == ["824.4", "1047.5", "1382.8"]


# ---- what must stop it --------------------------------------------------------------


LOGS = "build/signoff/hipq/spec/"


@pytest.mark.parametrize("log, old, new, pattern", [
    ("jitter/ss_hot", "ring_l1m_dbc = -92.36\n", "", "figure ring_l1m_dbc is missing"),
    ("model/ss_hot", "first_pulse_ns_max = 2.210\n", "first_pulse_ns_max = 2.210\nfirst_pulse_ns_max = 2.210\n",
     "first_pulse_ns_max is printed 2 times"),
    ("model/ff_cold", "first_pulse_ns_min = 0.180\n", "", "first_pulse_ns_min is missing from spec/model/ff_cold"),
    ("model/tt", "first_pulse_ns_max = 1.900", "first_pulse_ns_max = 0.100", "first_pulse_ns_min is above"),
    ("loop/ss_hot", "ten transistor cycles: spur", "spur", "power_by_block line is missing from spec/loop/ss_hot"),
    ("loop/tt", "ring 2.074", "ring 4.074", "the blocks add to"),
    ("loop/tt", "ring 2.074", "ring 2.074 mW", "garbled power_by_block part"),
    ("loop/tt", "power_mw = 16.501", "power_mw = 16.601", "is not the blocks' total"),
    ("jitter/ss_hot", "bias 0.00 ps", "bias 0.00", "garbled jitter_sources part"),
    ("jitter/ss_hot", "rj 9.46 ps", "rj 9.66 ps", "0 jitter_sources lines give rj 9.461"),
    ("flow/tt", "fast: setup", "fats: setup", "flow_slack line of fast"),
    ("flow/tt", "setup slack 0.3388", "setup slack 0.2388", "not the worst of its corners"),
    ("quad/tt_sample_2", "err_deg = 4.2000", "err_deg = 2.1000", "do not give values.csv's"),
])
def test_a_log_that_lacks_or_garbles_a_figure_stops_it(project, log, old, new, pattern):
    edit(project / LOGS / log / "command.log", old, new)
    fails(project, pattern)


def test_a_missing_log_stops_it(project):
    (project / "build/signoff/hipq/spec/loop/ss_hot/command.log").unlink()
    fails(project, r"missing log of bench loop at ss_hot: .*spec/loop/ss_hot/command.log")


def test_a_missing_sample_stops_it(project):
    shutil.rmtree(project / "build/signoff/hipq/spec/quad/tt_sample_3")
    fails(project, "quad at tt_sample_3")


def test_an_extra_sample_stops_it(project):
    shutil.copytree(project / "build/signoff/hipq/spec/quad/tt_sample_3",
                    project / "build/signoff/hipq/spec/quad/tt_sample_4")
    fails(project, "more samples than the row's 3")


def test_a_missing_corner_value_stops_it(project):
    edit(project / VALUES, "range_high,ss_hot,824.4,MHz,schematic\n", "")
    fails(project, "row range_high has no value at ss_hot")


def test_a_stale_values_table_stops_it(project):
    edit(project / VALUES, "range_high,ss_hot,824.4", "range_high,ss_hot,830.1")
    fails(project, r"spec.range_high \(824.4\) is none of")


@pytest.mark.parametrize("old, new, pattern", [
    ("ref_spur,tt,-49.44,dBc,schematic", "ref_spur,tt,-49.44", r"values.csv:6: garbled line"),
    ("ref_spur,tt,-49.44,dBc", "ref_spur,tt,-49.44.1,dBc", "not a number"),
    ("ref_spur,tt,-49.44,dBc", "ref_spur,tt,nan,dBc", "not finite"),
    ("row,where,value,unit,netlist", "row,value,where,unit,netlist", "first line"),
])
def test_a_garbled_values_line_stops_it(project, old, new, pattern):
    edit(project / VALUES, old, new)
    fails(project, pattern)


def test_a_missing_values_table_stops_it(project):
    (project / "build/signoff/hipq_ring/spec/values.csv").unlink()
    fails(project, "missing values table: .*hipq_ring/spec/values.csv")


@pytest.mark.parametrize("section", ["inputs", "figures", "checks", "verdict"])
def test_a_missing_report_section_stops_it(project, section):
    edit_report(project, lambda report: report.pop(section))
    fails(project, f"no '{section}' section")


def test_a_missing_goal_stops_it(project):
    edit_report(project, lambda report: report["checks"].pop("goals"))
    fails(project, "no verdict on goal total_power_mw")


def test_a_missing_row_verdict_stops_it(project):
    spec = lambda report: report["checks"]["spec"]                                  # noqa: E731
    edit_report(project, lambda report: spec(report)["items"].remove(
        next(i for i in spec(report)["items"] if i["name"] == "peaking")))
    fails(project, "no verdict on row peaking")


def test_a_missing_report_stops_it(project):
    (project / "build/signoff/hipq_ring/report.json").unlink()
    fails(project, "missing signoff report: .*hipq_ring/report.json")


def test_a_ring_that_was_not_extracted_stops_it(project):
    edit_report(project, lambda report: report["inputs"].pop("build/layout/hipq_ring.gds"))
    fails(project, "was not the extracted layout")


def test_a_missing_run_record_stops_it(project):
    (project / "build/signoff-run.txt").unlink()
    fails(project, "missing run record")


def test_a_record_of_another_commit_stops_it(project):
    # the run's input changes in a later commit, which the record names
    recommit(project, "tests/faults/made_up.patch", "deliberate test bug: changed\n")
    fails(project, "made_up.patch is not the one of the recorded commit")


def test_a_record_of_an_unknown_commit_stops_it(project):
    (project / "build/signoff-run.txt").write_text(record_text("0" * 40))
    fails(project, "git ")


def test_a_configuration_changed_since_the_run_stops_it(project):
    edit(project / "signoff/hipq.toml", "max = 150", "max = 151")
    fails(project, "signoff/hipq.toml differs from its version at the run's commit")


def test_a_record_without_a_configuration_stops_it(project):
    path = project / "build/signoff-run.txt"
    edit(path, "config signoff/hipq_ring.toml 256 0\n", "")
    fails(project, "no line for signoff/hipq_ring.toml")


def test_a_pending_row_without_its_reason_stops_it(project):
    recommit(project, "signoff/pending", "ci_time\n")
    fails(project, "ci_time has no reason")


def test_a_missing_plot_stops_it(project, tmp_path):
    template = tmp_path / "template.md"
    template.write_text(TEMPLATE.read_text().replace("plots/tuning_tt.png", "plots/none.png"))
    fails(project, "missing plot", template)


def test_a_template_field_the_script_lacks_stops_it(project, tmp_path):
    template = tmp_path / "template.md"
    template.write_text(TEMPLATE.read_text() + "\n{{noise_floor}}\n")
    fails(project, "noise_floor", template)


def test_the_main_returns_1_with_the_reason(project, capsys):
    (project / "build/signoff-run.txt").unlink()
    assert ds.main(["--root", str(project), "--out", "datasheet.md"]) == 1
    assert "missing run record" in capsys.readouterr().err


# ---- the run record -------------------------------------------------------------


def test_the_record_reads_back(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(record_text("a" * 40))
    rec = rr.read(path)
    assert rec["commit"] == "a" * 40 and rec["ci"] == "clean-clone" and rec["home"] == "empty"
    assert rec["configs"] == {"signoff/hipq.toml": (2454, 0), "signoff/hipq_ring.toml": (256, 0)}


def test_start_and_config_write_a_record(tmp_path, monkeypatch):
    path = tmp_path / "build" / "record.txt"
    monkeypatch.setenv("HIPQ_CI", "reused-tree")
    rr.start(path, 6)
    rr.add_config(path, "signoff/hipq.toml", 12, 1)
    rec = rr.read(path)
    assert rec["commit"] == git(ROOT, "rev-parse", "HEAD").strip()
    assert (rec["jobs"], rec["ci"]) == ("6", "reused-tree")
    assert rec["configs"] == {"signoff/hipq.toml": (12, 1)}


@pytest.mark.parametrize("old, new, pattern", [
    ("tree clean", "tree dirty", "garbled"),
    ("cores 8\n", "", "no cores line"),
    ("config signoff/hipq.toml 2454 0", "config signoff/hipq.toml 2454 s 0", "garbled config line"),
    ("started 2026-12-22T04:07:00Z", "started yesterday", "not a UTC time"),
    ("jobs 8\n", "jobs 8\njobs 4\n", "recorded twice"),
    ("home empty", "home none", "home 'none' is garbled"),
])
def test_a_garbled_record_fails(tmp_path, old, new, pattern):
    path = tmp_path / "record.txt"
    path.write_text(record_text("a" * 40).replace(old, new))
    with pytest.raises(rr.RecordError, match=pattern):
        rr.read(path)


def test_a_short_commit_fails(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text(record_text("abc1234"))
    with pytest.raises(rr.RecordError, match="not a full git hash"):
        rr.read(path)


def test_an_unknown_ci_state_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("HIPQ_CI", "yes")
    with pytest.raises(rr.RecordError, match="HIPQ_CI"):
        rr.start(tmp_path / "record.txt", 8)


def test_the_logic_timing_follows_the_corner_names(project):
    log = project / "build/signoff/hipq/spec/flow/tt/command.log"
    edit(log, "] slow:", "] TEMP:")
    edit(log, "] fast:", "] slow:")
    edit(log, "] TEMP:", "] fast:")
    page = generate(project)
    assert row(page, "slow (")[1:] == ["1.6265", "0.1551"]
    assert row(page, "fast (")[1:] == ["0.3388", "0.2358"]
