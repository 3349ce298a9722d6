#!/usr/bin/env python3
"""The drawn ring's frequency against its schematic's, band by band.

    python3 scripts/ring_ratio.py EXTRACTED.csv SCHEMATIC.csv [VCTL]

Each CSV is a ring bench's ring_table.csv (band,vctl,mhz) of one corner:
the first from a run on the extracted ring, the second from a run on the
schematic with its inner wire estimates (signoff sim ... --schematic).
Prints a markdown table of every band at the control VCTL (default 0 V):
extracted MHz, schematic MHz and their ratio. Exit status 1 when a file
is missing or garbled, or the two runs do not hold the same bands at VCTL.
"""
import csv
import sys


class RatioError(Exception):
    pass


def read_table(path, vctl=0.0):
    """{band: MHz} at `vctl` from a ring bench's ring_table.csv."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise RatioError(f"{path}: {e.strerror}")
    if not rows or [c.strip() for c in rows[0]] != ["band", "vctl", "mhz"]:
        raise RatioError(f"{path}: not a ring table (first line must be band,vctl,mhz)")
    out = {}
    for n, r in enumerate(rows[1:], 2):
        try:
            band, v, mhz = int(r[0]), float(r[1]), float(r[2])
        except (IndexError, ValueError):
            raise RatioError(f"{path}:{n}: unreadable line {','.join(r)!r}")
        if abs(v - vctl) < 1e-9:
            if band in out:
                raise RatioError(f"{path}:{n}: band {band} twice at vctl = {vctl:+.1f} V")
            if not mhz > 0:
                raise RatioError(f"{path}:{n}: band {band} reads {mhz} MHz")
            out[band] = mhz
    if not out:
        raise RatioError(f"{path}: no band at vctl = {vctl:+.1f} V")
    return out


def ratios(extracted, schematic):
    """[(band, extracted MHz, schematic MHz, extracted / schematic)]."""
    if set(extracted) != set(schematic):
        raise RatioError("the two runs hold different bands: "
                         f"{sorted(set(extracted) ^ set(schematic))}")
    return [(b, extracted[b], schematic[b], extracted[b] / schematic[b])
            for b in sorted(extracted)]


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        vctl = float(argv[3]) if len(argv) == 4 else 0.0
        rows = ratios(read_table(argv[1], vctl), read_table(argv[2], vctl))
    except (RatioError, ValueError) as e:
        print(f"ring_ratio: {e}", file=sys.stderr)
        return 1
    print("| band | extracted MHz | schematic MHz | ratio |")
    print("|---|---|---|---|")
    for b, e, s, r in rows:
        print(f"| {b} | {e:.1f} | {s:.1f} | {r:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
