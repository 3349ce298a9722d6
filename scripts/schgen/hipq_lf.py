#!/usr/bin/env python3
"""Generates cells/hipq_lf.sch: second-order differential loop filter, one
R in series with C1 and C2 beside them on each side, to vss.

    hipq_lf.py [OUTDIR]
"""
import xsch

# Sizes in um (R length of xhigh_po 0.69 um wide, MIM sides).
R_L = 9.357                 # 29.5 kOhm
C1_W, C1_MF = 31.47, 13     # 13 units of 2.0 pF: 26 pF
C2_W = 20.71                # 0.87 pF

PORTS = [("iopin", "vcp"), ("iopin", "vcn"), ("iopin", "vss")]


def build():
    s = xsch.Sch(__file__, note_at=(0, -320), typed=False)
    s.grid(460, 210, rows=5, note_dy=-45)
    s.text(0, -260, "hipq_lf: second-order loop filter, one R-C1 branch and C2 a side", 0.4)
    s.ports(PORTS, -400, 0, dy=40)
    for side in "pn":
        out, mid = f"vc{side}", f"z{side}"
        s.section(f"side {side}: R in series with C1, C2 beside them")
        s.dev("res_xhigh_po_0p69", f"R{side}", f"{out} {mid} vss", "29.5 kOhm: 2 I R = 1.69 V gives the 1.3 MHz crossover with C2 beside R; same poly type and width as the pump's reference resistor, so I x R holds over corners", L=R_L)
        s.dev("cap_mim_m3_1", f"C1{side}", f"{mid} vss", "C1 = 26 pF: zero at crossover / 6; 13 units of 2.0 pF (31.5 um square, bottom plate to vss)", W=C1_W, L=C1_W, m=C1_MF)
        s.dev("cap_mim_m3_1", f"C2{side}", f"{out} vss", "C2 = 0.87 pF = C1 / 30: pole near 5 x crossover, smooths the reset-pulse ripple", W=C2_W, L=C2_W)
        s.dev("capa", f"Cw{side}", f"{out} vss", "wire estimate: port between blocks", value="20f")
        s.dev("capa", f"Cz{side}", f"{mid} vss", "wire estimate: inner net", value="3f")
    return s


if __name__ == "__main__":
    xsch.run("hipq_lf", build)
