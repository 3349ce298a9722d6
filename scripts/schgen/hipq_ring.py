#!/usr/bin/env python3
"""Generates cells/hipq_ring.sch: two latched delay cells closing a ring, the
5-bit band bank and four first buffers (a device list, then the sheet).

    hipq_ring.py [OUTDIR]
"""
import xsch

# Sizes in um. The reasons are in note() below; they go beside each device.
P = dict(
    wip=3.2, win=1.6, Li=0.15,          # delay-cell inverters
    wlp=1.6, wln=0.8, Ll=0.15,          # latch
    wfp=4.93, wfn=2.47, Lf=0.3,         # base unstarved source devices (gate at the rail)
    wtp=2.23, wtn=1.12, Lt=0.35,        # base control devices (lvt, gates vcn / vcp)
    tkp="pfet_01v8_lvt", tkn="nfet_01v8_lvt",
    bfp=0.42, bfn=0.42, Lbf=0.66,       # band-bit unstarved unit (x weight)
    btp=0.42, btn=0.42, Lbt=1.65,       # band-bit control unit (x weight x tfac)
    tfac=[1.3, 1.5, 1.75, 2.1, 2.5],    # control width factor a bit
    nL=1.6,                             # nfet length factor of the band-bit devices
    sweights=[1, 2, 4, 8, 16],          # band-bit source-network weights
    cweights=[1, 2, 4, 8, 16],          # band-bit capacitor weights
    cus=[1.41, 1.29, 1.22, 1.17, 1.15], # MIM unit side a bit
    wk=0.42,                            # capacitor switch unit
    wsa=0.42, Lsa=0.15,                 # start stacks
    wbp=2.0, wbn=1.0,                   # first buffers
)

# ring nodes: n1p = not n2n, n1n = not n2p, n2p = not n1p, n2n = not n1n
DRIVE = {"n1p": "n2n", "n1n": "n2p", "n2p": "n1p", "n2n": "n1n"}
PARTNER = {"n1p": "n1n", "n1n": "n1p", "n2p": "n2n", "n2n": "n2p"}


def fet(name, model, d, g, s, b, W, L, mult=1):
    return (name, model, d, g, s, b, W, L, mult)


def devices(p):
    """The cell's devices, and its wire estimates as (name, net, fF)."""
    dev, caps = [], []
    for out, inp in DRIVE.items():
        k = out[1:]
        dev.append(fet("MIP" + k, "pfet_01v8", out, inp, "sp", "vdda", p["wip"], p["Li"]))
        dev.append(fet("MIN" + k, "nfet_01v8", out, inp, "sn", "vss", p["win"], p["Li"]))
        dev.append(fet("MLP" + k, "pfet_01v8", out, PARTNER[out], "vdda", "vdda", p["wlp"], p["Ll"]))
        dev.append(fet("MLN" + k, "nfet_01v8", out, PARTNER[out], "vss", "vss", p["wln"], p["Ll"]))
        caps.append(("CW" + out, out, 8))
    # start stacks: a node is pulled down only while it and its partner are both high
    for out in DRIVE:
        mid = "s" + out[1:]
        dev.append(fet("MSA" + out[1:], "nfet_01v8", out, PARTNER[out], mid, "vss", p["wsa"], p["Lsa"]))
        dev.append(fet("MSB" + out[1:], "nfet_01v8", mid, out, "vss", "vss", p["wsa"], p["Lsa"]))
        caps.append(("CW" + mid, mid, 3))
    # source network shared by both cells
    dev.append(fet("MPF", "pfet_01v8", "sp", "vss", "vdda", "vdda", p["wfp"], p["Lf"]))
    dev.append(fet("MNF", "nfet_01v8", "sn", "vdda", "vss", "vss", p["wfn"], p["Lf"]))
    dev.append(fet("MPT", p["tkp"], "sp", "vcn", "vdda", "vdda", p["wtp"], p["Lt"]))
    dev.append(fet("MNT", p["tkn"], "sn", "vcp", "vss", "vss", p["wtn"], p["Lt"]))
    caps += [("CWsp", "sp", 3), ("CWsn", "sn", 3)]
    for j, w in enumerate(p["sweights"]):
        xp, xn, bn, b = f"xp_{j}", f"xn_{j}", f"bn{j}", f"band[{j}]"
        wtp, wtn = p["btp"] * p["tfac"][j], p["btn"] * p["tfac"][j]
        dev.append(fet(f"MPS_{j}", "pfet_01v8", "sp", bn, "vdda", "vdda", p["bfp"], p["Lbf"], w))
        dev.append(fet(f"MNS_{j}", "nfet_01v8", "sn", b, "vss", "vss", p["bfn"], p["Lbf"] * p["nL"], w))
        dev.append(fet(f"MPT_{j}", p["tkp"], "sp", "vcn", xp, "vdda", wtp, p["Lbt"], w))
        dev.append(fet(f"MNT_{j}", p["tkn"], "sn", "vcp", xn, "vss", wtn, p["Lbt"] * p["nL"], w))
        dev.append(fet(f"MPX_{j}", "pfet_01v8", xp, bn, "vdda", "vdda", wtp, 0.15, w))
        dev.append(fet(f"MNX_{j}", "nfet_01v8", xn, b, "vss", "vss", wtn, 0.15, w))
        caps += [("CW" + xp, xp, 3), ("CW" + xn, xn, 3)]
    # band inverters and the switched capacitors on every ring node
    for j, w in enumerate(p["cweights"]):
        bn, b = f"bn{j}", f"band[{j}]"
        dev.append(fet(f"MBP{j}", "pfet_01v8", bn, b, "vdda", "vdda", 1.0, 0.15))
        dev.append(fet(f"MBN{j}", "nfet_01v8", bn, b, "vss", "vss", 0.5, 0.15))
        caps.append((f"CWbn{j}", bn, 3))
        for node in DRIVE:
            x = f"c{node[1:]}_{j}"
            dev.append((f"CM{node[1:]}_{j}", "mim", node, x, p["cus"][j], w))
            dev.append(fet(f"MK{node[1:]}_{j}", "nfet_01v8", x, bn, "vss", "vss", p["wk"], 0.15, w))
            caps.append(("CW" + x, x, 3))
    # first buffers: ip = not n1n, in = not n1p, qp = not n2p, qn = not n2n
    for o, node in (("ip", "n1n"), ("in", "n1p"), ("qp", "n2p"), ("qn", "n2n")):
        dev.append(fet("MBFP" + o, "pfet_01v8", o, node, "vdda", "vdda", p["wbp"], 0.15))
        dev.append(fet("MBFN" + o, "nfet_01v8", o, node, "vss", "vss", p["wbn"], 0.15))
        caps.append(("CW" + o, o, 20))
    return dev, caps


def jn(x):
    """A size as xschem should carry it: at most 4 decimals, no trailing zeros."""
    return ("%.4f" % x).rstrip("0").rstrip(".")


def note(name, p):
    """The reason for a device's size."""
    j = name[-1]
    w = 2 ** int(j) if name[-2] == "_" else 1
    if name.startswith("MIP"):
        return f"{p['wip']}/{p['Li']}: inverter pull-up from sp; with the source network it must beat the latch (sets the stage's switching point)"
    if name.startswith("MIN"):
        return f"{p['win']}/{p['Li']}: inverter pull-down to sn; half the pull-up width (electron mobility about 2x)"
    if name.startswith("MLP"):
        return f"{p['wlp']}/{p['Ll']}: latch pull-up, half the inverter: hysteresis for two stages; strong enough that the all-high start state is unstable"
    if name.startswith("MLN"):
        return f"{p['wln']}/{p['Ll']}: latch pull-down, half the inverter pull-down"
    if name == "MPF":
        return f"{p['wfp']}/{p['Lf']}: unstarved pull-up path, always on: keeps band 0 running with vcn at the rail; 2x min length for flicker"
    if name == "MNF":
        return f"{p['wfn']}/{p['Lf']}: unstarved pull-down path, always on; half of MPF"
    if name == "MPT":
        return f"{p['wtp']}/{p['Lt']} lvt: control device, gate vcn; lvt keeps it conducting at vctl = -0.8 V; sets Kvco/f near 0.10/V with MPF"
    if name == "MNT":
        return f"{p['wtn']}/{p['Lt']} lvt: control device, gate vcp; half of MPT"
    if name.startswith("MPS"):
        return f"{p['bfp']}/{p['Lbf']} x{w}: band {j} unstarved pull-up, binary weight {w}; unit = MPF/{p['wfp'] / p['Lf'] / (p['bfp'] / p['Lbf']):.0f}"
    if name.startswith("MNS"):
        return f"{p['bfn']}/{p['Lbf'] * p['nL']:.3g} x{w}: band {j} unstarved pull-down, binary weight {w}"
    if name.startswith("MPT_"):
        return f"{p['btp'] * p['tfac'][int(j)]:.3g}/{p['Lbt']} lvt x{w}: band {j} control device; {p['tfac'][int(j)]}x unit width so Kvco/f holds at the fast bands"
    if name.startswith("MNT_"):
        return f"{p['btn'] * p['tfac'][int(j)]:.3g}/{p['Lbt'] * p['nL']:.3g} lvt x{w}: band {j} control device, gate vcp"
    if name.startswith("MPX"):
        return f"x{w}: band {j} switch for its control device, min length, as wide as the device it switches"
    if name.startswith("MNX"):
        return f"x{w}: band {j} switch for its control device"
    if name.startswith("MBP"):
        return "1/0.15: band inverter, drives the pull-up switch gates and the capacitor switches (static)"
    if name.startswith("MBN"):
        return "0.5/0.15: band inverter pull-down (static)"
    if name.startswith("CM"):
        cu = p["cus"][int(j)]
        return f"MIM {cu}x{cu} um x{w} (about {w * (2 * cu * cu + 0.76 * cu):.3g} fF): band {j} capacitor, removed as the bit rises; unit sized so that its swing (on less off, in series with its switch node) is {w}x bit 0's"
    if name.startswith("MK"):
        return f"{p['wk']}/0.15 x{w}: band {j} capacitor switch, on while the bit is low; scaled with its capacitor"
    if name.startswith("MSA"):
        return f"{p['wsa']}/{p['Lsa']}: start stack, upper device (gate on the partner node); with MSB it pulls a node down only while both nodes of its cell are high"
    if name.startswith("MSB"):
        return f"{p['wsa']}/{p['Lsa']}: start stack, lower device (gate on its own node): the common-mode state (one cell both high, the other both low) cannot hold; on all four nodes alike, so quadrature keeps"
    if name.startswith("MBFP"):
        return f"{p['wbp']}/0.15: first buffer, one a phase, identical: drives the quadrature buffer input and 20 fF"
    if name.startswith("MBFN"):
        return f"{p['wbn']}/0.15: first buffer pull-down"
    raise ValueError(f"no sizing note for {name}")


TITLE = [
    "hipq_ring: two latched differential delay cells closing a ring (one inversion in the crossed wires), a 5-bit band bank and four first buffers.",
    "Each cell: inverter pair from the shared source nodes sp/sn, cross-coupled latch from the rails. The source network sets the inverters' strength",
    "against the latch: unstarved always-on devices (MPF/MNF), lvt control devices on vcn/vcp (MPT/MNT), and per band bit a scaled copy of both (strength up).",
    "Each band bit also switches a binary MIM capacitor off every ring node (capacitance down): together the codes step near-geometrically.",
    "Ring nodes: n1p = not n2n, n1n = not n2p, n2p = not n1p, n2n = not n1n. Outputs: ip = not n1n, in = not n1p, qp = not n2p, qn = not n2n.",
    "Wire estimates: 8 fF on each ring node, 3 fF on inner nets, 20 fF on each output port.",
]

PORTS = [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "vcp"), ("ipin", "vcn"), ("ipin", "band[4:0]"),
         ("opin", "ip"), ("opin", "in"), ("opin", "qp"), ("opin", "qn")]

GROUPS = [
    ("delay cells and latches", lambda n: n[:3] in ("MIP", "MIN", "MLP", "MLN")),
    ("start stacks", lambda n: n[:3] in ("MSA", "MSB")),
    ("source network: base", lambda n: n in ("MPF", "MNF", "MPT", "MNT")),
    ("source network: band bits (strength up)", lambda n: n[:3] in ("MPS", "MNS", "MPX", "MNX") or n[:4] in ("MPT_", "MNT_")),
    ("band inverters", lambda n: n[:3] in ("MBP", "MBN")),
    ("band capacitors (capacitance down)", lambda n: n[:2] in ("CM", "MK")),
    ("first buffers", lambda n: n[:3] == "MBF"),
]


def build(p=P):
    dev, caps = devices(p)
    s = xsch.Sch(__file__, note_at=(-200, -1780))
    for i, t in enumerate(TITLE):
        s.text(-200, -1700 + 40 * i, t, 0.35)
    s.ports(PORTS, -200, -1400, dx=140)
    y0 = -1250
    per_row = 4
    for gname, sel in GROUPS:
        items = [d for d in dev if sel(d[0])]
        s.text(-200, y0, gname, 0.4)
        y0 += 100
        for i, d in enumerate(items):
            x = -100 + (i % per_row) * 900
            y = y0 + (i // per_row) * 160
            if d[1] == "mim":
                name, _, c0, c1, cu, m = d
                s.mim(x, y, c0, c1, W=cu, L=cu, mult=m, name=name)
            else:
                name, model, dn, g, src, b, W, L, m = d
                s.fet(model, x, y, dn, g, src, b, W=jn(W), L=jn(L), mult=m, name=name)
            s.text(x + 90, y - 20, f"{d[0]}: {note(d[0], p)}", 0.15)
        y0 += ((len(items) + per_row - 1) // per_row) * 160 + 60
    s.text(-200, y0, "wire estimates", 0.4)
    y0 += 100
    for i, (name, net, ff) in enumerate(caps):
        s.cap(-100 + (i % 8) * 300, y0 + (i // 8) * 120, net, f"{ff}f", name=name)
    return s


if __name__ == "__main__":
    xsch.run("hipq_ring", build)
