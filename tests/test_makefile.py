"""The main job from a clean tree: `make lock` must build the drawn ring's
layout that signoff/hipq.toml names before it runs the loop bench."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
MAGIC = re.compile(r"^magic .*layout/hipq_ring\.tcl", re.M)
LOOP = re.compile(r"^signoff sim signoff/hipq\.toml loop --corner tt\b", re.M)


def dry_run(tmp_path, makefile_text, target="lock"):
    """`make -n TARGET` in a tree with no build/: the Makefile and the sources it reads."""
    (tmp_path / "Makefile").write_text(makefile_text)
    for name in ("cells", "layout", "scripts", "rtl", "requirements.txt"):
        (tmp_path / name).symlink_to(ROOT / name)
    run = subprocess.run(["make", "-n", target], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_lock_builds_the_layout_before_the_loop(tmp_path):
    out = dry_run(tmp_path, (ROOT / "Makefile").read_text())
    magic, loop = MAGIC.search(out), LOOP.search(out)
    assert magic, "make lock does not build build/layout/hipq_ring.gds"
    assert loop, "make lock does not run the loop bench at tt"
    assert magic.start() < loop.start()


def test_lock_without_the_layout_is_caught(tmp_path):
    # the target as it stood before: cells only
    text = re.sub(r"(?m)^lock: .*$", "lock: deps cells", (ROOT / "Makefile").read_text())
    out = dry_run(tmp_path, text)
    assert LOOP.search(out)
    assert not MAGIC.search(out)


def test_the_forced_dry_run_in_the_work_tree_builds_the_layout():
    run = subprocess.run(["make", "-n", "-B", "lock"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert MAGIC.search(run.stdout)


def test_signoff_writes_the_run_record_before_the_runs(tmp_path):
    out = dry_run(tmp_path, (ROOT / "Makefile").read_text(), "signoff")
    assert MAGIC.search(out)
    start = out.index("scripts/run_record.py start build/signoff-run.txt")
    assert start < out.index("signoff run $c")
    assert "scripts/run_record.py config build/signoff-run.txt $c $s $rc" in out


def test_datasheet_target_runs_the_script():
    run = subprocess.run(["make", "-n", "datasheet"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "scripts/datasheet.py --out doc/datasheet.md" in run.stdout
