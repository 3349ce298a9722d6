#!/usr/bin/env python3
"""The test case of the row tie_agreement from one model bench run: the tie
deck's transistor record of the sequencer's run (hipq.tie.CHECK_RUN),
decimated to a 5 ns grid, and the run's fit with the ring's table of N = 16's
band alone.

    python3 scripts/tie_case.py RUN_DIR BAND OUT_DIR "RUN"

RUN_DIR is the bench's folder (build/model-tt/spec/model/tt), BAND the band
the bench's log names for the ties, RUN says which run it was (command,
corner, start time, commit). Writes OUT_DIR/record.txt (`t_s vctl_v`) and
OUT_DIR/fit.txt, each opening with a line that says how and from which run.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq import fit as ft  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import tie  # noqa: E402

GRID = 5e-9


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    run_dir, band, out, run = Path(argv[1]), int(argv[2]), Path(argv[3]), argv[4]
    fit_text = (run_dir / "hipq_fit.txt").read_text().splitlines()
    fit = ft.read_fit(run_dir / "hipq_fit.txt")
    rec = ft.pre_record(ms.read_wrdata(run_dir / "tie.txt"), fit.vdd, tie.CHECK_RUN)
    if band not in fit.ring:
        raise SystemExit(f"band {band} is not in the run's fit")
    out.mkdir(parents=True, exist_ok=True)
    t = np.arange(0.0, rec["t"][-1] + 1e-15, GRID)
    v = np.interp(t, rec["t"], rec["vctl"])
    head = (f"# Transistor record of hipq.tie.CHECK_RUN (vctl, tie deck) from {run}; "
            f"ngspice's points interpolated onto a {GRID * 1e9:.0f} ns grid by "
            "scripts/tie_case.py\n")
    (out / "record.txt").write_text(head + "".join(f"{a:.6e} {b:.7e}\n" for a, b in zip(t, v)))
    keep = [ln for ln in fit_text
            if not ln.startswith("ring ") or ln.split()[1] == str(band)]
    head = (f"# The fit file of {run}, with the ring's table of band {band} alone "
            "(N = 16's band for the ties), cut by scripts/tie_case.py\n")
    (out / "fit.txt").write_text(head + "\n".join(keep) + "\n")
    print(f"{out / 'record.txt'}: {t.size} points; {out / 'fit.txt'}: band {band}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
