#!/usr/bin/env python3
"""The row tie_agreement from one model bench run, read again from the
run's files: its fit (hipq_fit.txt) and the tie deck's transistor record of
the sequencer's run (tie.txt, hipq.tie.CHECK_RUN).

    python3 scripts/tie_case.py RUN_DIR BAND
    python3 scripts/tie_case.py RUN_DIR BAND OUT_DIR "RUN"

RUN_DIR is the bench's folder (build/model-C/spec/model/C), BAND the band
the bench's log names for the ties. The first form prints the row's figure
for the model's ties as hipq.tie's equations give them (the two-node tie of
the run's fit, the single pole of the same area, the fit's pre_tau_s, and
the single pole of 231.6 ns of HIPQ design review, T2): the largest
|model - transistors| in counts over the close's windows and over the
check's, and where. The second writes the row's test case: OUT_DIR/record.txt
(`t_s vctl_v`, the record interpolated onto a 5 ns grid) and OUT_DIR/fit.txt
(the run's fit with the ring's table of BAND alone), each opening with a
line that says how and from which run (RUN: command, corner, start time,
commit).
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from hipq import fit as ft  # noqa: E402
from hipq import loopgain as lg  # noqa: E402
from hipq import measure as ms  # noqa: E402
from hipq import tie  # noqa: E402

GRID = 5e-9
T2_TAU = 231.6e-9


def compare(fit, rec, band):
    table = fit.table(band)
    f_of_v = lambda v: lg.freq_at(table, v, extrapolate=True)    # noqa: E731
    for name, ties in (("two-node tie (the fit's R_t, R_z, R_l)",
                        (fit.pre_r_ohm, fit.pre_rz_ohm, fit.pre_rl_ohm)),
                       (f"single pole of the same area ({fit.pre_tau_s * 1e9:.1f} ns)",
                        fit.pre_tau_s),
                       (f"single pole of {T2_TAU * 1e9:.1f} ns", T2_TAU)):
        rows = tie.equations_errors((rec["t"], rec["vctl"]), f_of_v, fit.pre_v, fit.r_ohm,
                                    fit.c1_f, fit.c2_f, ties)
        for win in ("close", "check"):
            tc, a, b, _, _, _, d = tie.worst([row for row in rows if row[3] == win])
            print(f"{fit.corner} band {band}, {name}, {win} windows: {d:+.4f} counts "
                  f"at most ({a} to {b} at {tc * 1e6:.2f} us)")


def write_case(run_dir, fit, rec, band, out, run):
    out.mkdir(parents=True, exist_ok=True)
    t = np.arange(0.0, rec["t"][-1] + 1e-15, GRID)
    v = np.interp(t, rec["t"], rec["vctl"])
    head = (f"# Transistor record of hipq.tie.CHECK_RUN (vctl, tie deck) from {run}; "
            f"ngspice's points interpolated onto a {GRID * 1e9:.0f} ns grid by "
            "scripts/tie_case.py\n")
    (out / "record.txt").write_text(head + "".join(f"{a:.6e} {b:.7e}\n" for a, b in zip(t, v)))
    keep = [ln for ln in (run_dir / "hipq_fit.txt").read_text().splitlines()
            if not ln.startswith("ring ") or ln.split()[1] == str(band)]
    head = (f"# The fit file of {run}, with the ring's table of band {band} alone "
            "(N = 16's band for the ties), cut by scripts/tie_case.py\n")
    (out / "fit.txt").write_text(head + "\n".join(keep) + "\n")
    print(f"{out / 'record.txt'}: {t.size} points; {out / 'fit.txt'}: band {band}")


def main(argv):
    if len(argv) not in (3, 5):
        print(__doc__, file=sys.stderr)
        return 2
    run_dir, band = Path(argv[1]), int(argv[2])
    fit = ft.read_fit(run_dir / "hipq_fit.txt")
    rec = ft.pre_record(ms.read_wrdata(run_dir / "tie.txt"), fit.vdd, tie.CHECK_RUN)
    if band not in fit.ring:
        raise SystemExit(f"band {band} is not in the run's fit")
    if len(argv) == 3:
        compare(fit, rec, band)
    else:
        write_case(run_dir, fit, rec, band, Path(argv[3]), argv[4])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
