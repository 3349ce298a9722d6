#!/usr/bin/env python3
"""Generates cells/hipq_qbuf.sch: four identical tapered buffers, one a phase,
each with a matched tap on its second stage (cdiv on phase 0, dummies on the
others).

    hipq_qbuf.py [OUTDIR]
"""
import xsch

# (wn, wp, nf, reason), widths in um, L = 0.15
STAGES = [
    (1.5, 3.5, 1, "first stage: 6 fF input (under the 10 fF the ring's first buffer may see); wide enough that its Vt mismatch costs < 1 ps"),
    (4, 10, 2, "x2.8 taper"),
    (13, 36, 4, "x3.2 taper"),
    (40, 120, 8, "drives 20 fF wire + 4 x 200 fF: fanout 4.3, 100 ps 10-90 edges; P/N 3 for equal rise and fall"),
]
TAP = (1, 2.5, 1, "matched tap on every phase (3.5 fF on the 2nd-stage output)")
DRV = (3, 7.5, 2, "cdiv driver; on the other phases an identical dummy so each tap sees the same load")

# phase, input, output
PHASES = [("0", "ip", "ck0"), ("90", "qp", "ck90"), ("180", "in", "ck180"), ("270", "qn", "ck270")]

PORTS = [("iopin", "vddd"), ("iopin", "vss"), ("ipin", "ip"), ("ipin", "in"), ("ipin", "qp"), ("ipin", "qn"),
         ("opin", "ck0"), ("opin", "ck90"), ("opin", "ck180"), ("opin", "ck270"), ("opin", "cdiv")]

TITLE = [
    "hipq_qbuf: four identical four-stage tapered CMOS buffers, one a phase, into the lane loads (20 fF wire + 4 x 200 fF).",
    "Even number of inversions: ck0 follows ip, ck90 qp, ck180 in, ck270 qn. Each phase carries a tap inverter on its 2nd-stage output;",
    "phase 0's tap feeds cdiv through its own driver, the other taps drive identical dummies, so all four phases see the same load.",
    "Wire estimates: 3 fF on inner nets, 20 fF on every output port. tt, 800 MHz: 13.5 mW for all four phases with their loads and cdiv.",
]


def inv(s, x, y, a, z, size):
    wn, wp, nf, why = size
    s.fet("pfet_01v8", x, y - 60, z, a, "vddd", "vddd", wp, nf=nf)
    s.fet("nfet_01v8", x, y + 60, z, a, "vss", "vss", wn, nf=nf)
    s.text(x - 40, y + 110, f"{wn}/{wp} nf={nf}: {why}", 0.2)


def build():
    s = xsch.Sch(__file__, note_at=(-200, -1480))
    for i, t in enumerate(TITLE):
        s.text(-200, -1400 + 40 * i, t, 0.4)
    s.ports(PORTS, -200, -1200, dx=120)
    for i, (ph, a, ck) in enumerate(PHASES):
        y0 = -900 + i * 800
        s.text(-200, y0 - 200, f"phase {ph}: {a} -> {ck}", 0.4)
        nets = [a] + [f"n{k}_{ph}" for k in (1, 2, 3)] + [ck]
        for k in range(4):
            inv(s, k * 700, y0, nets[k], nets[k + 1], STAGES[k])
        for k in (1, 2, 3):
            s.cap(k * 700 - 100, y0 + 250, nets[k], "3f")
        s.cap(4 * 700 - 100, y0 + 250, ck, "20f")
        # tap on the 2nd-stage output, then cdiv's driver or its dummy
        tap = f"t_{ph}"
        inv(s, 2 * 700, y0 + 330, nets[2], tap, TAP)
        s.cap(2 * 700 + 250, y0 + 500, tap, "3f")
        out = "cdiv" if ph == "0" else f"d_{ph}"
        inv(s, 3 * 700, y0 + 330, tap, out, DRV)
        s.cap(3 * 700 + 250, y0 + 500, out, "20f" if ph == "0" else "3f")
    return s


if __name__ == "__main__":
    xsch.run("hipq_qbuf", build)
