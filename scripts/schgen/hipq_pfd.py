#!/usr/bin/env python3
"""Generates cells/hipq_pfd.sch: tri-state PFD of two static edge-triggered
flip-flops with an RC reset delay, aligned output pairs, wide and stuck flags.

    hipq_pfd.py [OUTDIR]
"""
import xsch

# Sizes in um (W, L of the kit devices; R lengths of xhigh_po 0.69 um wide).
P = dict(
    WN2=1.0,                    # clock-gate NAND3 nfets
    WQN=6, WQP=10,              # Q AOI nfets / pfets
    WRA=6, WRAP=1.68,           # reset AOI nfets / pfets
    R_RST=1.1,                  # reset delay resistor length
    CN_W=1.5, CN_L=1,           # reset delay nfet-gate capacitor
    WRBN=1, WRBP=10,            # skewed reset inverter
    WSK1=0.84, WSK2=2.0, LSK=0.15,  # skewed output inverters (slow devices)
    WOUT=1.0, POUT=2.7,         # output drivers: nfet width, pfet/nfet ratio
    WTGN=0.64, WTGP=1.28,       # always-on pass gate
    WXC=0.42, LXC=0.3,          # weak cross-coupled pair
    WPI=1,                      # p driver nfet
    R_W=1.3, C_W=2,             # wide delay: resistor length, MIM side
    WW=1.0,                     # wide threshold inverters and master pass gate nfet
    R_S=15,                     # stuck timer resistor length
    CS_W=4.0, CS_L=3.0,         # stuck timer nfet-gate capacitor
)
MINN, MINP = 0.42, 0.84

PORTS = [("iopin", "vddd"), ("iopin", "vss"), ("ipin", "ref"), ("ipin", "fb"), ("ipin", "en"), ("ipin", "arm"),
         ("opin", "up"), ("opin", "upb"), ("opin", "dn"), ("opin", "dnb"), ("opin", "wide"), ("opin", "stuck")]


def build():
    s = xsch.Sch(__file__, note_at=(0, -360), typed=False)
    s.text(0, -300, "hipq_pfd: tri-state PFD (two static edge-triggered flip-flops, RC reset delay), wide and stuck flags", 0.4)
    s.ports(PORTS, -400, 0, dy=40)
    g = xsch.Logic(s)

    s.section("inputs: two inverters square each clock's edge and present one small load; en inverted once")
    g.inv("MIR1", "ref", "refi", MINN, MINP, "input buffer: minimum")
    g.inv("MIR2", "refi", "ckr", 0.64, 1.28, "input buffer: drives two NAND3 inputs")
    g.inv("MIF1", "fb", "fbi", MINN, MINP, "input buffer: minimum, matched to ref's")
    g.inv("MIF2", "fbi", "ckf", 0.64, 1.28, "input buffer: matched to ref's")
    g.inv("MIE", "en", "enb", MINN, MINP, "en inverter: static")

    for side, ck, q, qb in (("U", "ckr", "qu", "qub"), ("D", "ckf", "qd", "qdb")):
        p = side.lower()
        s.section(f"flip-flop {side}: six-gate static edge-triggered flop with D = 1; rc (high) clears Q at once, clrb the rest")
        why = "minimum: static flop at 50 MHz"
        g.nand(f"M{side}1", [f"{p}_n4", f"{p}_n2"], f"{p}_n1", MINN, MINP, why)
        g.nand(f"M{side}2", [f"{p}_n1", "clrb", ck], f"{p}_n2", P["WN2"], MINP, "clock gate: its fall sets Q; 3-stack nfets widened")
        g.nand(f"M{side}3", [f"{p}_n2", ck, f"{p}_n4"], f"{p}_n3", MINN, MINP, why)
        g.nand(f"M{side}4", [f"{p}_n3", "clrb"], f"{p}_n4", MINN, MINP, why)
        g.aoi(f"M{side}Q", (f"{p}_n2", qb), ["rc"], q, P["WQN"], P["WQP"], "Q = !(n2 qb + rc): one gate from the reset delay to Q; 2-stack pfets widened")
        g.nand(f"M{side}5", [q, "clrb", f"{p}_n3"], qb, MINN, MINP, why)

    for side, q, o, ob in (("U", "qu", "up", "upb"), ("D", "qd", "dn", "dnb")):
        p = side.lower()
        s.section(f"outputs {o}, {ob}: two skewed inverters (slow to raise {o}, fast to drop it) shorten the both-high time by about the reset loop's gate delay, which tracks the corners like it; then a pass gate against an inverter, and a weak cross-coupled pair, align {o} and {ob}")
        s.dev("pfet_01v8", f"M{side}O1P", f"{p}_o1 {q} vddd vddd", "fast: o1 rises at once when Q falls", W=1.0, L=0.15)
        s.dev("nfet_01v8", f"M{side}O1N", f"{p}_o1 {q} vss vss", f"slow: delays o1 falling, so {o} rises late", W=P["WSK1"], L=P["LSK"])
        s.dev("pfet_01v8", f"M{side}O2P", f"{p}_o2 {p}_o1 vddd vddd", "slow: delays o2 rising", W=P["WSK2"], L=P["LSK"])
        s.dev("nfet_01v8", f"M{side}O2N", f"{p}_o2 {p}_o1 vss vss", "fast: o2 falls at once", W=1.0, L=0.15)
        g.inv(f"M{side}O3", f"{p}_o2", f"{p}_o3", 0.64, 1.28, "taper")
        g.inv(f"M{side}O4", f"{p}_o3", o, P["WOUT"], P["POUT"] * P["WOUT"], "drives the pump switch gates and 20 fF of wire; wide pfet balances its edges against the pass-gate path")
        g.tg(f"M{side}OT", f"{p}_o2", f"{p}_t0", "vddd", "vss", P["WTGN"], P["WTGP"], "always-on pass gate: stands for the inverter before " + o)
        g.inv(f"M{side}O7", f"{p}_t0", ob, P["WOUT"], P["POUT"] * P["WOUT"], "drives the pump switch gates and 20 fF of wire; wide pfet balances its edges against the inverter path")
        g.inv(f"M{side}X1", o, ob, P["WXC"], P["WXC"], "weak cross-coupled pair: pulls the two crossings together", L=P["LXC"])
        g.inv(f"M{side}X2", ob, o, P["WXC"], P["WXC"], "weak cross-coupled pair", L=P["LXC"])

    s.section("reset: ra = !(qu qd + enb + stk); RC of kit poly and MIM sets most of the 150-250 ps reset pulse")
    g.aoi("MRA", ("qu", "qd"), ["enb", "stk"], "ra", P["WRA"], P["WRAP"], "reset AOI: fires when both flops are set, or en is low, or stuck; 6 um nfets pull the delay RC down promptly")
    s.dev("res_xhigh_po_0p69", "RRST", "rac ra vss", f"reset delay R: {P['R_RST']:g} um of xhigh_po (about 4 kOhm); with the nfet gate below it sets about 60 % of the 150-250 ps reset pulse", L=P["R_RST"])
    s.dev("nfet_01v8", "MCRST", "vss rac vss vss", f"reset delay C: nfet gate {P['CN_W']:g}/{P['CN_L']:g} um (about 14 fF, inverted while rac is high); a gate moves less over the corners than MIM (+-11 %)", W=P["CN_W"], L=P["CN_L"])
    g.inv("MRB", "rac", "rc", P["WRBN"], P["WRBP"], "skewed high (10 um pfet): rc rises as soon as rac leaves vdd, and drives the two Q gates' 6 um reset nfets")
    g.inv("MRC", "rc", "clrb", 0.64, 1.28, "clrb for the flops' other gates: six inputs")

    s.section("wide: p = up or dn (taken after two output inverters) through R onto its own node; two inverters square it into wd, which a master-slave flop samples as p falls (the pulses' end): high if the longer pulse outlasted about 0.4 ns; en low clears")
    g.nor("MP", ["u_o2", "d_o2"], "pb", MINN, 1.68, "p = up or dn, taken after two output inverters to keep load off Q; 2-stack pfets widened")
    g.inv("MPI", "pb", "p", P["WPI"], 2 * P["WPI"], "drives the wide resistor and the flop's pass gates")
    s.dev("res_xhigh_po_0p69", "RW", "wr p vss", f"wide delay R: {P['R_W']:g} um of xhigh_po (about 4 kOhm); with the MIM below, the two inverters and the flop's pass gate it sets the 0.4 ns threshold at tt", L=P["R_W"])
    s.dev("cap_mim_m3_1", "CW", "wr vss", f"wide delay C: {P['C_W']:g} um square MIM (about 10 fF)", W=P["C_W"], L=P["C_W"])
    g.inv("MW1", "wr", "wt", P["WW"], 2 * P["WW"], "threshold of the wide delay (about 1.1 V)")
    g.inv("MW2", "wt", "wd", P["WW"], 2 * P["WW"], "wd: high once p has lasted past the threshold")
    why = "static master-slave flop, minimum"
    g.tg("MWT1", "wd", "wm", "p", "pb", P["WW"], 2 * P["WW"], "master open while p is high; wide enough to overwrite the master within one short pulse")
    g.nand("MWM", ["wm", "en"], "wmb", MINN, MINP, "master; en low clears")
    g.inv("MWMF", "wmb", "wmf", MINN, MINP, why)
    g.tg("MWT2", "wmf", "wm", "pb", "p", MINN, MINP, "master keeper")
    g.tg("MWT3", "wmb", "ws", "pb", "p", MINN, MINP, "slave open once p falls")
    g.nor("MWS", ["ws", "enb"], "wq", MINN, 1.68, "slave; en low clears")
    g.inv("MWSF", "wq", "wsf", MINN, MINP, why)
    g.tg("MWT4", "wsf", "ws", "p", "pb", MINN, MINP, "slave keeper")
    g.inv("MWO1", "wq", "wqb", MINN, MINP, "output buffer")
    g.inv("MWO2", "wqb", "wide", 0.64, 1.28, "drives 20 fF of wire and a logic input")

    s.section("stuck: xs charges through R while p is high and empties at once when it falls; past 3 ns with arm high it sets a latch that en low clears")
    s.dev("pfet_01v8", "MS1", "xs1 pb vddd vddd", "charge switch", W=MINP, L=0.15)
    g.inner.append("xs1")
    s.dev("res_xhigh_po_0p69", "RS", "xs xs1 vss", f"stuck timer R: {P['R_S']:g} um of xhigh_po (about 45 kOhm); with the gate below, xs reaches the trip level about 3 ns into a pulse at tt", L=P["R_S"])
    s.dev("nfet_01v8", "MS2", "xs pb vss vss", "discharge: xs empties within 100 ps of the pulse's end", W=1.0, L=0.15)
    s.dev("nfet_01v8", "MCS", "vss xs vss vss", f"stuck timer C: nfet gate {P['CS_W']:g}/{P['CS_L']:g} um (about 100 fF); a gate moves less over the corners than MIM", W=P["CS_W"], L=P["CS_L"])
    g.inv("MS1", "xs", "xt", 1.0, MINN, "skewed low (strong nfet, 0.42 um pfet): trips near 0.6 V, early on the RC curve where its time depends least on the trip level")
    g.inv("MS2", "xt", "thr", MINN, MINP, why)
    g.aoi("MSL", ("thr", "arm"), ["stk"], "sl", MINN, 1.68, "set side of the stuck latch")
    g.nor("MSN", ["sl", "enb"], "stk", MINN, 1.68, "latch: en low clears")
    g.inv("MSO1", "stk", "stkb", MINN, MINP, "output buffer")
    g.inv("MSO2", "stkb", "stuck", 0.64, 1.28, "drives 20 fF of wire and a logic input")

    s.section("estimated wire capacitance: 20 fF on the output ports, 3 fF on inner nets")
    outs = ["up", "upb", "dn", "dnb", "wide", "stuck"]
    inner = ["refi", "ckr", "fbi", "ckf", "enb"]
    for p in "ud":
        inner += [f"{p}_n1", f"{p}_n2", f"{p}_n3", f"{p}_n4", f"q{p}", f"q{p}b", f"{p}_o1", f"{p}_o2", f"{p}_o3", f"{p}_t0"]
    inner += ["ra", "rac", "rc", "clrb", "pb", "p", "wr", "wt", "wd", "wm", "wmb", "wmf", "ws", "wq", "wsf", "wqb",
              "xs", "xt", "thr", "sl", "stk", "stkb"]
    inner += g.inner
    s.wirecaps(outs, "20f", "wire estimate: port between blocks")
    s.wirecaps(inner, "3f", "wire estimate: inner net")
    return s


if __name__ == "__main__":
    xsch.run("hipq_pfd", build)
