#!/usr/bin/env python3
"""Draw phase noise by source from the jitter bench's spectra.

  plot_pn.py [PHASE_NOISE_CSV [PNG]]

PHASE_NOISE_CSV is the bench's phase_noise.csv (in its $SIGNOFF_DIR; by
default the ss_hot run of `signoff sim signoff/hipq.toml jitter --corner
ss_hot`), PNG by default doc/plots/phase_noise_ss_hot.png. Each source (the
ring, the pump, the filter's resistors, the bias) is drawn open loop (dashed:
the free-running ring, or the ring modulated by that control noise with no
loop) and closed loop (solid), with the closed loop's total. The figures are
estimates (impulse sensitivity, .noise and the loop's transfer), and the
plot says so.
"""
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CSV = ROOT / "build/signoff/hipq.sim.jitter/spec/jitter/ss_hot/phase_noise.csv"
PNG = ROOT / "doc/plots/phase_noise_ss_hot.png"
SOURCES = (("ring", "ring", "C0"), ("pump", "pump", "C1"),
           ("filter_R", "filter R", "C2"), ("bias", "bias", "C4"))


def read(path):
    """(header comment, {column: array}); every column must be there."""
    path = Path(path)
    lines = path.read_text().splitlines()
    notes = [ln[1:].strip() for ln in lines if ln.startswith("#")]
    rows = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    if len(rows) < 3:
        raise SystemExit(f"{path}: no spectra")
    names = rows[0].split(",")
    need = ["f_hz", "total_closed"] + [f"{s}_{w}" for s, _, _ in SOURCES
                                        for w in ("open", "closed")]
    missing = [n for n in need if n not in names]
    if missing:
        raise SystemExit(f"{path}: columns missing: {missing}")
    try:
        data = np.array([[float(v) for v in r.split(",")] for r in rows[1:]])
    except ValueError as exc:
        raise SystemExit(f"{path}: not a number: {exc}") from exc
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SystemExit(f"{path}: ragged rows or NaN")
    return notes, {n: data[:, i] for i, n in enumerate(names)}


def main():
    src = Path(sys.argv[1]) if len(sys.argv) > 1 else CSV
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    notes, d = read(src)
    f = d["f_hz"]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for key, label, col in SOURCES:
        ax.semilogx(f, d[f"{key}_open"], "--", color=col, lw=0.9,
                    label=f"{label}, open loop")
        ax.semilogx(f, d[f"{key}_closed"], "-", color=col, lw=1.4,
                    label=f"{label}, closed loop")
    ax.semilogx(f, d["total_closed"], "-", color="k", lw=2.0,
                label="total, closed loop")
    ax.axvspan(10e3, 25e6, color="0.93", zorder=0)
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-170, -50)
    ax.set_xlabel("offset from the carrier (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    head = notes[0] if notes else ""
    ax.set_title("HIPQ phase noise by source (estimate; shaded: 10 kHz to 25 MHz)",
                 fontsize=9)
    ax.text(0.01, 0.01, textwrap.fill(head.replace("HIPQ jitter bench, ", ""), 95),
            transform=ax.transAxes, fontsize=6.5, va="bottom")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6.5, ncol=2, loc="upper right")
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100, pil_kwargs={"optimize": True})
    print(f"wrote {out} ({out.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
