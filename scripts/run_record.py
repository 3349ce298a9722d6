#!/usr/bin/env python3
"""The record of a signoff run, read by scripts/datasheet.py.

    run_record.py start RECORD --jobs N       before the configurations start
    run_record.py config RECORD CONFIG SECONDS EXIT

`make signoff` writes build/signoff-run.txt this way. One `key value` line
each: commit, tree (clean or changed), started (UTC), cores, jobs, cpu, ci
(clean-clone under .ci/run with no build/ at its start, reused-tree under
.ci/run otherwise, else no), home (empty or not), then one `config` line a
configuration as it ends.
"""
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KEYS = ("commit", "tree", "started", "cores", "jobs", "cpu", "ci", "home")
CI_STATES = ("clean-clone", "reused-tree", "no")
CONFIG = re.compile(r"config (\S+) (\d+) (\d+)")


class RecordError(Exception):
    pass


def git(*args):
    run = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if run.returncode != 0:
        raise RecordError(f"git {' '.join(args)}: {run.stderr.strip() or 'failed'}")
    return run.stdout


def cpu_name(cpuinfo="/proc/cpuinfo"):
    try:
        text = Path(cpuinfo).read_text()
    except OSError:
        return "unknown"
    found = re.search(r"^model name\s*:\s*(.+)$", text, re.M)
    return found[1].strip() if found else "unknown"


def home_state():
    home = os.environ.get("HOME", "")
    if not home or not Path(home).is_dir():
        return "empty"
    return "empty" if not any(Path(home).iterdir()) else "not-empty"


def start(record, jobs):
    commit = git("rev-parse", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=no").strip()
    ci = os.environ.get("HIPQ_CI", "no")
    if ci not in CI_STATES:
        raise RecordError(f"HIPQ_CI is {ci!r}, not one of {', '.join(CI_STATES)}")
    values = {
        "commit": commit,
        "tree": "changed" if changed else "clean",
        "started": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%dT%H:%M:%SZ"),
        "cores": str(os.cpu_count()),
        "jobs": str(jobs),
        "cpu": cpu_name(),
        "ci": ci,
        "home": home_state(),
    }
    Path(record).parent.mkdir(parents=True, exist_ok=True)
    text = "# written by scripts/run_record.py (make signoff)\n"
    text += "".join(f"{k} {values[k]}\n" for k in KEYS)
    Path(record).write_text(text)


def add_config(record, config, seconds, code):
    if not Path(record).is_file():
        raise RecordError(f"missing: {record} (run_record.py start writes it)")
    line = f"config {config} {int(seconds)} {int(code)}\n"
    if not CONFIG.fullmatch(line.strip()):
        raise RecordError(f"not a config line: {line.strip()}")
    # one short write: the configurations end in parallel
    with open(record, "a") as out:
        out.write(line)


def read(record):
    """{key: value, "configs": {config: (seconds, exit)}} from a record."""
    path = Path(record)
    if not path.is_file():
        raise RecordError(f"missing run record: {record} (make signoff writes it)")
    values, configs = {}, {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        if line.startswith("config "):
            found = CONFIG.fullmatch(line.strip())
            if not found:
                raise RecordError(f"{record}:{n}: garbled config line: {line!r}")
            if found[1] in configs:
                raise RecordError(f"{record}:{n}: {found[1]} is recorded twice")
            configs[found[1]] = (int(found[2]), int(found[3]))
            continue
        key, _, value = line.partition(" ")
        if key not in KEYS or not value.strip():
            raise RecordError(f"{record}:{n}: garbled line: {line!r}")
        if key in values:
            raise RecordError(f"{record}:{n}: {key} is recorded twice")
        values[key] = value.strip()
    for key in KEYS:
        if key not in values:
            raise RecordError(f"{record}: no {key} line")
    if not re.fullmatch(r"[0-9a-f]{40}", values["commit"]):
        raise RecordError(f"{record}: commit {values['commit']!r} is not a full git hash")
    if values["tree"] not in ("clean", "changed") or values["ci"] not in CI_STATES:
        raise RecordError(f"{record}: tree {values['tree']!r} or ci {values['ci']!r} is garbled")
    if values["home"] not in ("empty", "not-empty"):
        raise RecordError(f"{record}: home {values['home']!r} is garbled")
    try:
        datetime.datetime.strptime(values["started"], "%Y-%m-%dT%H:%M:%SZ")
    except ValueError:
        raise RecordError(f"{record}: started {values['started']!r} is not a UTC time")
    values["configs"] = configs
    return values


def main(argv):
    try:
        if len(argv) == 4 and argv[0] == "start" and argv[2] == "--jobs":
            start(argv[1], int(argv[3]))
        elif len(argv) == 5 and argv[0] == "config":
            add_config(argv[1], argv[2], argv[3], argv[4])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (RecordError, ValueError) as exc:
        print(f"run_record.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
