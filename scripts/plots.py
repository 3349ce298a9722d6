#!/usr/bin/env python3
"""Draw HIPQ's committed plots from the benches' own outputs.

  doc/plots/tuning_tt.png  every band's frequency against vctl (ring bench, tt)
  doc/plots/lock_tt.png    the loop's control voltage and the phase error at
                            the PFD after closing, with the model's response
                            to the same step: the loop bench's settling run
                            (tt), or a loop_full run's whole transistor loop

The ring is simulated as extracted from its layout (signoff/hipq.toml
gives its layout), the other blocks as schematics; the settling run has a
behavioural ring and divider fitted in the same bench. The model's trace is
the real-number model's, fitted in the same run. `make plots` runs the ring
and loop benches at tt with `signoff sim` and then this script; give other
run folders as arguments (a loop_full run folder draws the whole loop):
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
from hipq import modelrun as mr  # noqa: E402

RING_DIR = ROOT / "build/signoff/hipq.sim.ring/spec/ring/tt"
LOOP_DIR = ROOT / "build/signoff/hipq.sim.loop/spec/loop/tt"
OUT = ROOT / "doc/plots"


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
    ax.set_title("HIPQ ring, 32 bands, tt, extracted (ring bench)")
    fig.tight_layout()
    fig.savefig(OUT / "tuning_tt.png")
    plt.close(fig)


# the run's record and how the plot names it
RUNS = {"settle.txt": ("settling run: behavioural ring and divider, transistor "
                       "bias, PFD, pump and filter", "settling run"),
        "tloop.txt": ("whole transistor loop (ring extracted)", "transistor loop")}


def lock(loop_dir):
    loop_dir = Path(loop_dir)
    found = [name for name in RUNS if (loop_dir / name).is_file()]
    if len(found) != 1:
        raise SystemExit(f"{loop_dir}: {len(found)} loop records of {sorted(RUNS)}, expected 1")
    title, label = RUNS[found[0]]
    w = ms.read_wrdata(loop_dir / found[0])
    traces = sorted(loop_dir.glob("trace_step_*.txt"))
    if len(traces) != 1:
        raise SystemExit(f"{loop_dir}: {len(traces)} model step traces, expected 1")
    model = mr.read_trace(traces[0])
    t = w["time"]
    vdd = float(np.max(w["v(ref)"]))
    en = ms.crossings(t, w["v(en)"], vdd / 2, "rise")
    if len(en) != 1:
        raise SystemExit(f"{loop_dir}: en rose {len(en)} times, expected once")
    t_close = en[0]
    ks, _, pe = ms.phase_error_trace(ms.crossings(t, w["v(ref)"], vdd / 2, "rise"),
                                     ms.crossings(t, w["v(fb)"], vdd / 2, "rise"), t_close)
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    a1.plot((t - t_close) * 1e6, w["v(xa.vcp)"] - w["v(xa.vcn)"], lw=0.8)
    a1.set_ylabel("vctl (V)")
    a1.set_title(f"HIPQ loop, N = 16, tt, and the model\n{title}", fontsize=9)
    # both traces against their reference cycle from the step, k x 20 ns
    a2.plot(ks * 0.02, pe * 1e12,
            ".-", ms=3, lw=0.8, label=label)
    a2.plot([k * 0.02 for k, _, _ in model], [e * 1e12 for _, _, e in model],
            lw=0.8, label="model, same phase and frequency error")
    a2.axhspan(-30, 30, color="0.9", zorder=0)
    a2.set_ylabel("fb - ref at the PFD (ps)")
    a2.set_xlabel("reference cycles after the step, x 20 ns (us)")
    a2.legend(fontsize=8)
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
