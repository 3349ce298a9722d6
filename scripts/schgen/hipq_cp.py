#!/usr/bin/env python3
"""Generates cells/hipq_cp.sch: differential charge pump whose sources and
sinks never stop (switches steer them to the outputs or to a dump held at
vdda/2), CMFB, V/R current reference with a 3-bit trim, presets.

    hipq_cp.py [OUTDIR]
"""
import xsch

N, NL, P, PL = "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"
X69, X35 = "res_xhigh_po_0p69", "res_xhigh_po_0p35"
V, G = "vdda", "vss"

# Sizes in um (W, L of the kit devices; R lengths of xhigh_po).
NU = dict(W=1, L=2)         # bias unit nfet, 2.5 uA
PU = dict(W=1, L=4)         # reference-mirror unit pfet, Iref/16 = 0.357 uA

PORTS = [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"),
         ("ipin", "en"), ("ipin", "pre[1:0]"), ("ipin", "trim[2:0]"), ("ipin", "ib_cp"), ("ipin", "ib_cmfb"),
         ("iopin", "vcp"), ("iopin", "vcn")]
INPUTS = ["up", "upb", "dn", "dnb", "en", "pre[1]", "pre[0]", "trim[2]", "trim[1]", "trim[0]", "ib_cp", "ib_cmfb"]
OUTPUTS = ["vcp", "vcn"]


def inv(s, name, a, y, wn=0.5, wp=1.0):
    s.dev(P, f"{name}p", f"{y} {a} {V} {V}", "logic inverter, minimum length", W=wp, L=0.15)
    s.dev(N, f"{name}n", f"{y} {a} {G} {G}", "its nfet, half the pfet", W=wn, L=0.15)


def nand(s, name, a, b, y, w=1.0):
    m = f"{name}_x"
    s.dev(P, f"{name}pa", f"{y} {a} {V} {V}", "NAND2: series nfets sized as the pfets so that edges match the NOR", W=w, L=0.15)
    s.dev(P, f"{name}pb", f"{y} {b} {V} {V}", "second NAND2 pfet, as the first", W=w, L=0.15)
    s.dev(N, f"{name}na", f"{y} {a} {m} {G}", "series nfet, as wide as the pfets", W=w, L=0.15)
    s.dev(N, f"{name}nb", f"{m} {b} {G} {G}", "series nfet, as its pair", W=w, L=0.15)


def nor(s, name, a, b, y, wp=2.0, wn=0.5):
    m = f"{name}_x"
    s.dev(P, f"{name}pa", f"{m} {a} {V} {V}", "NOR2: series pfets twice as wide", W=wp, L=0.15)
    s.dev(P, f"{name}pb", f"{y} {b} {m} {V}", "series pfet, as its pair", W=wp, L=0.15)
    s.dev(N, f"{name}na", f"{y} {a} {G} {G}", "NOR2 nfet, a quarter of the pfets", W=wn, L=0.15)
    s.dev(N, f"{name}nb", f"{y} {b} {G} {G}", "NOR2 nfet, as its pair", W=wn, L=0.15)


def tg(s, name, a, b, on, onb):
    s.dev(N, f"{name}n", f"{a} {on} {b} {G}", "preset gate: about 3 kOhm against the ladder's 10 kOhm", W=2, L=0.15)
    s.dev(P, f"{name}p", f"{a} {onb} {b} {V}", "its pfet, twice the nfet for a flat on-resistance", W=4, L=0.15)


def build():
    s = xsch.Sch(__file__, note_at=(0, -320), typed=False)
    s.grid(460, 210, rows=6, note_dy=-45)
    s.text(0, -260, "hipq_cp: differential charge pump, CMFB, V/R reference, trim, presets", 0.4)
    s.ports(PORTS, -400, 0, dy=40)

    s.section("bias inputs (10 uA each from hipq_bias)")
    s.dev(N, "MIB1", "ib_cp ib_cp vss vss", "ib_cp diode: 4 units of 2.5 uA, L = 2 for matching", **NU, m=4)
    s.dev(N, "MTR", "tr ib_cp vss vss", "reference amplifier tail, 5 uA", **NU, m=2)
    s.dev(N, "MTD", "td ib_cp vss vss", "dump buffer tail, 10 uA", **NU, m=4)
    s.dev(N, "MIB2", "ib_cmfb ib_cmfb vss vss", "ib_cmfb diode: 4 units of 2.5 uA", **NU, m=4)
    s.dev(N, "MTC", "tc ib_cmfb vss vss", "CMFB amplifier tail, 5 uA", **NU, m=2)
    s.dev(N, "MCNp", "vcp vcng vss vss", "CMFB fixed sink on vcp: one unit, 2.5 uA = half the tail", **NU)
    s.dev(N, "MCNn", "vcn vcng vss vss", "CMFB fixed sink on vcn, matched to MCNp", **NU)

    s.section("V/R reference: Iref = (vdda/2) / Rref")
    s.dev(X35, "RL1", "vdda vrf vss", "vdda/2 divider: 2 x 0.5 MOhm, 1.8 uA", L=68)
    s.dev(X35, "RL2", "vrf vss vss", "lower half of the divider, as RL1", L=68)
    s.dev("cap_mim_m3_1", "CRF", "vrf vss", "0.2 pF: filters the divider's noise (50 ns)", W=10, L=10)
    s.dev(NL, "MR1", "vpr vrf tr vss", "amplifier pair, lvt: inputs at vdda/2 leave 0.4 V for the tail", W=2, L=1)
    s.dev(NL, "MR2", "xr vfb tr vss", "feedback input, matched to MR1", W=2, L=1)
    s.dev(PL, "MR3", "xr xr vdda vdda", "mirror load, diode on the feedback side", W=2, L=1)
    s.dev(PL, "MR4", "vpr xr vdda vdda", "mirror output, matched to MR3", W=2, L=1)
    s.dev("cap_mim_m3_1", "CCR", "vpr vdda", "2 pF on vpr: dominant pole of the reference loop", W=31.47, L=31.47)
    s.dev(PL, "MPR", "vfb vpr vdda vdda", "16 units carry Iref = 5.71 uA; Vsd 0.9 V near the legs' 1.0 V", **PU, m=16)
    s.dev(N, "MCL", "vfb vss vss vss", "clamp: off in use (Vgs = 0); holds vfb above -0.5 V so the loop has one operating point", W=0.42, L=1)
    s.dev(X69, "RREF", "vfb vss vss", "157.5 kOhm: same type and width as the filter R (5.34 x), so I x R tracks", L=49.93)

    s.section("trim: I/4 = (14 + 3 trim) x Iref/16")
    s.dev(PL, "MT0", "vbn vpr vdda vdda", "base leg, 14 units: 20 uA a side at trim 0", **PU, m=14)
    s.dev(PL, "MT1", "t1 vpr vdda vdda", "trim[0] leg, 3 units: 30/7 uA a side", **PU, m=3)
    s.dev(N, "MS1", "t1 trim[0] vbn vss", "trim switch, nfet: the leg's node sits at 0.75 V", W=1, L=0.15)
    s.dev(PL, "MT2", "t2 vpr vdda vdda", "trim[1] leg, 6 units", **PU, m=6)
    s.dev(N, "MS2", "t2 trim[1] vbn vss", "trim switch, as MS1", W=1, L=0.15)
    s.dev(PL, "MT3", "t3 vpr vdda vdda", "trim[2] leg, 12 units", **PU, m=12)
    s.dev(N, "MS3", "t3 trim[2] vbn vss", "trim switch, as MS1", W=1, L=0.15)
    s.dev(N, "MNB", "vbn vbn vss vss", "sink bias diode, I/4; the sinks are 4 of it", W=3, L=2, nf=2)
    s.dev(N, "MNC", "vbp vbn vss vss", "copies I/4 into the source bias diode", W=3, L=2, nf=2)
    s.dev(PL, "MPB", "vbp vbp vdda vdda", "source bias diode, I/4; the sources are 4 of it", W=10, L=2, nf=2)
    s.dev("cap_mim_m3_1", "CBN", "vbn vss", "0.8 pF: holds the sink gates against switch kickback", W=20, L=20)
    s.dev("cap_mim_m3_1", "CBP", "vbp vdda", "0.8 pF: holds the source gates, to vdda", W=20, L=20)

    s.section("pump: sources and sinks never stop; switches steer to the output or the dump")
    s.dev(PL, "MSPp", "dsp vbp vdda vdda", "source, side p: 28.6 uA at trim 2, L = 2 for output resistance, Vov about 0.2 V for 0.4 V headroom", W=10, L=2, nf=2, m=4)
    s.dev(P, "MWOp", "vcp upxb dsp vdda", "up steers it into vcp", W=2, L=0.15)
    s.dev(P, "MWDp", "dump upx dsp vdda", "else into the dump", W=2, L=0.15)
    s.dev(N, "MSNp", "dnp vbn vss vss", "sink, side p: 4 x MNB", W=3, L=2, nf=2, m=4)
    s.dev(N, "MWOnp", "vcp dnx dnp vss", "dn steers it out of vcp", W=1, L=0.15)
    s.dev(N, "MWDnp", "dump dnxb dnp vss", "else out of the dump", W=1, L=0.15)
    s.dev(PL, "MSPn", "dsn vbp vdda vdda", "source, side n", W=10, L=2, nf=2, m=4)
    s.dev(P, "MWOpn", "vcn dnxb dsn vdda", "dn steers it into vcn", W=2, L=0.15)
    s.dev(P, "MWDpn", "dump dnx dsn vdda", "else into the dump, as MWDp", W=2, L=0.15)
    s.dev(N, "MSNn", "dnn vbn vss vss", "sink, side n", W=3, L=2, nf=2, m=4)
    s.dev(N, "MWOn", "vcn upx dnn vss", "up steers it out of vcn", W=1, L=0.15)
    s.dev(N, "MWDn", "dump upxb dnn vss", "else out of the dump, as MWDnp", W=1, L=0.15)

    s.section("switch drive: en low steers every current to the dump")
    inv(s, "MEI", "en", "enb")
    nand(s, "MUA", "up", "en", "upxb")
    nor(s, "MUB", "upb", "enb", "upx")
    nand(s, "MDA", "dn", "en", "dnxb")
    nor(s, "MDB", "dnb", "enb", "dnx")

    s.section("dump buffer: holds the dump at vdda/2")
    s.dev(NL, "MD1", "xd vrf td vss", "follower pair, lvt", W=2, L=1)
    s.dev(NL, "MD2", "dump dump td vss", "dump side of the pair, matched to MD1", W=2, L=1)
    s.dev(PL, "MD3", "xd xd vdda vdda", "mirror diode, lvt, L = 1 against offset", W=2, L=1)
    s.dev(PL, "MD4", "dump xd vdda vdda", "mirror output drives the dump, matched to MD3", W=2, L=1)
    s.dev("cap_mim_m3_1", "CDM", "dump vss", "0.5 pF: holds the dump through steering edges", W=15.7, L=15.7)

    s.section("CMFB: senses (vcp + vcn)/2 on 2 MOhm a side, holds it at vdda/2")
    s.dev(N, "MHSpn", "vcp en vsp vss", "en low opens the sense (hold: no divider current)", W=1, L=0.15)
    s.dev(P, "MHSpp", "vcp enb vsp vdda", "its pfet, twice the nfet", W=2, L=0.15)
    s.dev(N, "MHSnn", "vcn en vsn vss", "sense gate on vcn, as MHSpn", W=1, L=0.15)
    s.dev(P, "MHSnp", "vcn enb vsn vdda", "its pfet, twice the nfet", W=2, L=0.15)
    s.dev(X35, "RSp", "vsp vcms vss", "2 MOhm: 0.2 uA at |vctl| = 0.8 V, under 1% of the pump", L=271)
    s.dev(X35, "RSn", "vsn vcms vss", "2 MOhm sense on vcn, matched to RSp", L=271)
    s.dev(NL, "MC1", "xc vcms tc vss", "error pair, lvt, near weak inversion: 22 uS of common-mode transconductance a side, under 1/R", W=6, L=1)
    s.dev(NL, "MC2", "vcmp vrf tc vss", "vdda/2 input, matched to MC1", W=6, L=1)
    s.dev(PL, "MC3", "xc xc vdda vdda", "diode load of MC1, as MC4", W=8, L=4)
    s.dev(PL, "MC4", "vcmp vcmp vdda vdda", "diode: low gain keeps the CM loop on C1 (gm R < 1)", W=8, L=4)
    s.dev(N, "MHGn", "vcmp en vcmg vss", "en low cuts the CMFB outputs' gates from the amplifier", W=1, L=0.15)
    s.dev(P, "MHGp", "vcmp enb vcmg vdda", "its pfet, twice the nfet", W=2, L=0.15)
    s.dev(P, "MHU", "vcmg en vdda vdda", "and holds the sources off", W=1, L=0.15)
    s.dev(PL, "MCPp", "vcp vcmg vdda vdda", "controlled source into vcp, 2.5 uA at balance; L = 4 for output resistance", W=8, L=4)
    s.dev(PL, "MCPn", "vcn vcmg vdda vdda", "controlled source into vcn, matched to MCPp", W=8, L=4)
    s.dev(N, "MHKn", "ib_cmfb en vcng vss", "the fixed sinks' gates likewise", W=1, L=0.15)
    s.dev(P, "MHKp", "ib_cmfb enb vcng vdda", "its pfet, twice the nfet", W=2, L=0.15)
    s.dev(N, "MHD", "vcng enb vss vss", "and holds the sinks off", W=1, L=0.15)

    s.section("preset decode")
    inv(s, "MPI0", "pre[0]", "p0b")
    inv(s, "MPI1", "pre[1]", "p1b")
    nor(s, "MPM", "pre[1]", "p0b", "smid")
    nor(s, "MPP", "p1b", "pre[0]", "spos")
    nor(s, "MPN", "p1b", "p0b", "sneg")
    nor(s, "MPO", "pre[1]", "pre[0]", "lonb")
    inv(s, "MPMI", "smid", "smidb")
    inv(s, "MPPI", "spos", "sposb")
    inv(s, "MPNI", "sneg", "snegb")

    s.section("preset ladder and gates: vdda/2 and vdda/2 +- 0.4 V")
    s.dev(P, "MLS", "ltop lonb vdda vdda", "ladder on only while pre is not 00; 100 Ohm", W=20, L=0.15)
    s.dev(X69, "RL5a", "ltop vhi vss", "ladder 11.1 : 8.9 : 8.9 : 11.1 kOhm, 45 uA while on", L=3.52)
    s.dev(X69, "RL4a", "vhi vmid vss", "ladder, 8.9 kOhm", L=2.82)
    s.dev(X69, "RL4b", "vmid vlo vss", "ladder, 8.9 kOhm, as RL4a", L=2.82)
    s.dev(X69, "RL5b", "vlo vss vss", "ladder, 11.1 kOhm, as RL5a", L=3.52)
    tg(s, "MGPm", "vcp", "vmid", "smid", "smidb")
    tg(s, "MGPh", "vcp", "vhi", "spos", "sposb")
    tg(s, "MGPl", "vcp", "vlo", "sneg", "snegb")
    tg(s, "MGNm", "vcn", "vmid", "smid", "smidb")
    tg(s, "MGNl", "vcn", "vlo", "spos", "sposb")
    tg(s, "MGNh", "vcn", "vhi", "sneg", "snegb")

    # a wire estimate on every net but the supplies and the inputs
    nets = [n for n in s.nets if n not in INPUTS and n not in (V, G)]
    s.section("wire estimates: 20 fF on vcp, vcn; 3 fF on inner nets")
    for net in nets:
        name = "Cw_" + net.replace("[", "").replace("]", "")
        s.dev("capa", name, f"{net} {G}", "wire estimate", value="20f" if net in OUTPUTS else "3f")
    return s


if __name__ == "__main__":
    xsch.run("hipq_cp", build)
