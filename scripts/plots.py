#!/usr/bin/env python3
"""Draw HIPQ's committed plots from the benches' own outputs.

  docs/plots/tuning_tt.png  every band's frequency against vctl (ring bench, tt)
  docs/plots/lock_tt.png    the transistor loop's control voltage and the phase
                            error at the PFD after closing (loop bench, tt)

Both come from schematic runs. `make plots` runs the two benches at tt with
`signoff sim` and then this script; give other run folders as arguments:
  plots.py RING_RUN_DIR LOOP_RUN_DIR
"""
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from hipq import measure as ms  # noqa: E402

RING_DIR = ROOT / "build/signoff/hipq.sim.ring/spec/ring/tt"
LOOP_DIR = ROOT / "build/signoff/hipq.sim.loop/spec/loop/tt"
OUT = ROOT / "docs/plots"


def tuning(ring_dir):
    table = Path(ring_dir) / "ring_table.csv"
    bands = {}
    with open(table) as fh:
        for row in csv.DictReader(fh):
            bands.setdefault(int(row["band"]), []).append(
                (float(row["vctl"]), float(row["mhz"])))
    if len(bands) != 32:
        raise SystemExit(f"{table}: {len(bands)} bands, expected 32")
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    for b in sorted(bands):
        pts = sorted(p for p in bands[b] if abs(p[0]) <= 0.8 + 1e-9)
        ax.plot([p[0] for p in pts], [p[1] for p in pts],
                color=plt.cm.viridis(b / 31), lw=1)
    ax.axhspan(500, 800, color="0.9", zorder=0)
    ax.set_xlabel("vctl = vcp - vcn (V)")
    ax.set_ylabel("frequency at ck0 (MHz)")
    ax.set_yscale("log")
    ax.set_yticks([300, 400, 500, 600, 800, 1000, 1400])
    ax.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    ax.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_title("HIPQ ring, 32 bands, tt, schematic (ring bench)")
    fig.tight_layout()
    fig.savefig(OUT / "tuning_tt.png")
    plt.close(fig)


def lock(loop_dir):
    w = ms.read_wrdata(Path(loop_dir) / "loop.txt")
    t = w["time"]
    vdd = float(np.max(w["v(ref)"]))
    ref = ms.crossings(t, w["v(ref)"], vdd / 2, "rise")
    fb = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    pairs = [(r, fb[np.argmin(abs(fb - r))]) for r in ref if len(fb)]
    pairs = [(r, f) for r, f in pairs if abs(f - r) < 10e-9 and f > 100e-9]
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot(t * 1e6, w["v(xa.vcp)"] - w["v(xa.vcn)"], lw=0.8)
    a1.set_ylabel("vctl (V)")
    a1.set_title("HIPQ transistor loop, N = 16, tt, schematic (loop bench)")
    a2.plot([r * 1e6 for r, _ in pairs], [(f - r) * 1e12 for r, f in pairs],
            ".-", ms=3, lw=0.8)
    a2.axhspan(-30, 30, color="0.9", zorder=0)
    a2.set_ylabel("fb - ref at the PFD (ps)")
    a2.set_xlabel("time (us)")
    fig.tight_layout()
    fig.savefig(OUT / "lock_tt.png")
    plt.close(fig)


if __name__ == "__main__":
    args = sys.argv[1:]
    ring_dir = args[0] if len(args) > 0 else RING_DIR
    loop_dir = args[1] if len(args) > 1 else LOOP_DIR
    OUT.mkdir(parents=True, exist_ok=True)
    tuning(ring_dir)
    lock(loop_dir)
