#!/usr/bin/env python3
"""Generates cells/hipq_div.sch: 2/3 TSPC prescaler, P counter, swallow bit
and the retimed fb, each flop and gate from its logic expression.

    hipq_div.py [OUTDIR]

An expression is an input name or ("and" | "or", [expressions]); a gate's
pull-down network is the expression, its pull-up the dual.
"""
import xsch

# stage widths in um, L = 0.15: 1 first stage (a unit, scaled by its stack
# depth), 2 precharge / evaluate, 3 output
FAST = dict(n1=0.84, p1=1.5, p2=1.0, n2=1.5, p3=1.5, n3=1.5)   # clk domain
SLOW = dict(n1=0.42, p1=0.6, p2=0.42, n2=0.6, p3=0.84, n3=0.6)  # counter domain (2 clk periods a step)

TITLE = [
    "hipq_div: N = 2P + S, P = 5..8 (p = P - 5), S = 0/1. Positive-edge TSPC flops throughout; each flop's first stage computes x = !g(inputs), so q = !g at the edge.",
    "2/3 prescaler on clk: a <= !(a | b & m3), b <= a (bn stored). The counter runs on ac, a buffered (one step every 2 or 3 clk periods):",
    "c counts P-1 down to 0; tc marks the last prescaler cycle of a count, ptc the one before it; at tc the count reloads c = P-1 from p and m3 = s,",
    "so P and S load only at the end of a count and the first prescaler cycle of each count divides by 2 + S.  fb: t2 <= ptc and f <= a & t2 on clk, so fb",
    "rises one clk edge after the last prescaler cycle starts, retimed on clk (about 230 ps behind it at tt).  rstn low: a = b = f = 0, tc = 1, ptc = 0, m3 = 0,",
    "c = 0, each held by one device; the first clk edge after rstn rises starts a count and fb rises on clk edge N.  Wire estimates: 3 fF on every inner net, 20 fF on fb.",
]

PORTS = [("iopin", "vddd"), ("iopin", "vss"), ("ipin", "clk"), ("ipin", "p[1:0]"), ("ipin", "s"), ("ipin", "rstn"), ("opin", "fb")]

# nets between the gates and flops, 3 fF each (fb, the port, gets 20 fF)
SHARED = ["rst", "rstb", "a", "bn", "bm", "an", "ac", "t2n", "f", "fbn", "ptcn", "ptc", "tc", "tcn", "m3n",
          "c0n", "c1n", "c2n", "c0", "c1", "c2", "c10", "x1"]


def depth_n(e):
    """Series devices in the pull-down network of e."""
    if isinstance(e, str):
        return 1
    k, ch = e
    return sum(map(depth_n, ch)) if k == "and" else max(map(depth_n, ch))


def depth_p(e):
    """Series devices in the pull-up network (the dual) of e."""
    if isinstance(e, str):
        return 1
    k, ch = e
    return sum(map(depth_p, ch)) if k == "or" else max(map(depth_p, ch))


class Divider:
    """Places the divider's devices column by column, each column one flop or gate."""

    def __init__(self):
        self.s = xsch.Sch(__file__, note_at=(-400, -840))
        self.x, self.y = 0, 0      # next device position
        self.col = 0               # next column
        self.n_inner = 0
        self.inner = []            # stack nodes, for their wire estimates

    def place(self):
        x, y = self.x, self.y
        self.y += 140
        if self.y > 2600:
            self.y = 0
            self.x += 420
        return x, y

    def _fet(self, model, d, g, src, b, w, note):
        x, y = self.place()
        name = self.s.fet(model, x, y, d, g, src, b, round(w, 2))
        self.s.text(x + 70, y - 10, f"{name}: {note}")

    def nfet(self, d, g, src, w, note):
        self._fet("nfet_01v8", d, g, src, "vss", w, note)

    def pfet(self, d, g, src, w, note):
        self._fet("pfet_01v8", d, g, src, "vddd", w, note)

    def new_inner(self, tag):
        self.n_inner += 1
        self.inner.append(f"{tag}_{self.n_inner}")
        return self.inner[-1]

    def net_n(self, e, top, bot, w, tag, note):
        """Pull-down network of e between top and bot (bot the vss side)."""
        if isinstance(e, str):
            self.nfet(top, e, bot, w, note)
            return
        k, ch = e
        if k == "or":
            for c in ch:
                self.net_n(c, top, bot, w, tag, note)
        else:
            nodes = [top] + [self.new_inner(tag) for _ in ch[:-1]] + [bot]
            for c, a, b in zip(ch, nodes, nodes[1:]):
                self.net_n(c, a, b, w, tag, note)

    def net_p(self, e, top, bot, w, tag, note):
        """Pull-up dual of e (or in series, and in parallel); top is the vddd side."""
        if isinstance(e, str):
            self.pfet(bot, e, top, w, note)
            return
        k, ch = e
        if k == "and":
            for c in ch:
                self.net_p(c, top, bot, w, tag, note)
        else:
            nodes = [top] + [self.new_inner(tag) for _ in ch[:-1]] + [bot]
            for c, a, b in zip(ch, nodes, nodes[1:]):
                self.net_p(c, a, b, w, tag, note)

    def column(self, name, why):
        self.x, self.y = self.col, 0
        self.col += 420
        self.s.text(self.x - 40, -140, f"{name}: {why}", 0.3)

    def tspc(self, name, clk, g, q, why, qrst=None, sz=FAST, p3=None, n3=None):
        """Positive-edge TSPC flop whose first stage computes x = !g(inputs) while clk
        is low; on clk's rising edge q takes x (q = !g).  qrst = 'n' or 'p': a reset
        device that holds q at 0 (nfet, gate rst) or 1 (pfet, gate rstb)."""
        self.column(name, why)
        x, y = f"{name}_x", f"{name}_y"
        dom = "clk domain: fast" if sz is FAST else "counter domain: small, 2 clk periods a step"
        self.s.text(self.x - 40, -110, dom, 0.25)
        dn, dp = depth_n(g), depth_p(g) + 1
        u = f"{name}_u"
        self.net_p(g, "vddd", u, sz["p1"] * dp, name, f"stage 1 pull-up, {dp} in series")
        self.pfet(x, clk, u, sz["p1"] * dp, "clock gate of stage 1 (transparent while clk low)")
        self.net_n(g, x, "vss", sz["n1"] * dn, name, f"stage 1 pull-down, {dn} in series")
        self.pfet(y, clk, "vddd", sz["p2"], "precharges y while clk low")
        self.nfet(y, x, f"{name}_e", sz["n2"], "evaluates y on clk high; two in series")
        self.nfet(f"{name}_e", clk, "vss", sz["n2"], "evaluate clock")
        self.pfet(q, y, "vddd", p3 or sz["p3"], "output pull-up" + (", sized for its fan-out" if p3 else ""))
        self.nfet(q, y, f"{name}_o", n3 or sz["n3"], "output pull-down, two in series")
        self.nfet(f"{name}_o", clk, "vss", n3 or sz["n3"], "output clock")
        if qrst == "n":
            self.nfet(q, "rst", "vss", 0.42, "holds q low in reset")
        elif qrst == "p":
            self.pfet(q, "rstb", "vddd", 0.42, "holds q high in reset")
        self.inner.extend([u, f"{name}_e", f"{name}_o"])
        x0 = self.col - 420
        for k, n in enumerate((x, y)):
            self.s.cap(x0 + 300, 2000 + 120 * k, n, "3f")

    def gate(self, name, out, g, why, wn=0.64, wp=1.0):
        """Static CMOS gate out = !g."""
        self.column(name, why)
        dp, dn = depth_p(g), depth_n(g)
        self.net_p(g, "vddd", out, wp * dp, name, f"{name} pull-up, {wp} um x {dp} in series")
        self.net_n(g, out, "vss", wn * dn, name, f"{name} pull-down, {wn} um x {dn} in series")


def build():
    d = Divider()
    s = d.s
    for i, t in enumerate(TITLE):
        s.text(-400, -760 + 60 * i, t, 0.5)
    s.ports(PORTS, -400, -360, dx=150)

    # reset buffers
    d.gate("irst", "rst", "rstn", "rst = !rstn, buffered for the reset devices")
    d.gate("irstb", "rstb", "rst", "rstb, buffered copy of rstn")
    # prescaler, clocked by clk
    d.tspc("fa", "clk", ("or", ["a", "bm"]), "a", "prescaler flop: a <= !(a | b&m3); held low in reset through bm", qrst="n", p3=3.0, n3=2.4)
    d.tspc("fbq", "clk", "a", "bn", "prescaler flop: bn <= !a (b follows a)", qrst="p")
    d.gate("gbm", "bm", ("and", ["rstn", ("or", ["bn", "m3n"])]), "bm = b & m3 | !rstn: in reset it holds a low; rstn taken straight from the pin so that its release reaches a within a quarter clock period", wn=0.84, wp=1.2)
    # output retiming on clk
    d.gate("ian", "an", "a", "an = !a: fb flop input, counter clock buffer", wn=1.0, wp=2.0)
    d.gate("iac", "ac", "an", "ac: the counter's clock, a buffered", wn=1.5, wp=3.0)
    d.tspc("ft2", "clk", "ptc", "t2n", "t2n <= !ptc: ptc sampled on clk, ready a clock before it is needed", qrst="p")
    d.tspc("ff", "clk", ("or", ["an", "t2n"]), "f", "fb flop: f <= a & t2, high for one clk period; low in reset (a low)", qrst="n")
    d.gate("ifb1", "fbn", "f", "fb buffer", wn=0.84, wp=1.6)
    d.gate("ifb2", "fb", "fbn", "fb driver: 20 fF wire + PFD and logic clock inputs", wn=2.0, wp=4.0)
    # counter, clocked by ac (the prescaler output)
    d.tspc("fptc", "ac", ("and", ["tcn", "c2n", "c1", "c0n"]), "ptcn", "ptc <= !tc & (c == 2): the next cycle but one ends the count", qrst="p", sz=SLOW)
    d.tspc("ftc", "ac", "ptcn", "tc", "tc <= ptc: the last prescaler cycle of a count", qrst="p", sz=SLOW)
    d.tspc("fm", "ac", ("and", ["tc", "s"]), "m3n", "m3n <= !(tc & s): the first prescaler cycle of a count divides by 2 + S", qrst="p", sz=SLOW)
    d.tspc("fc0", "ac", ("or", [("and", ["tc", "p[0]"]), ("and", ["tcn", "c0n"])]), "c0n", "c0 <= tc ? p0 : !c0", qrst="p", sz=SLOW)
    d.tspc("fc1", "ac", ("or", [("and", ["tc", "p[1]"]), ("and", ["tcn", "x1"])]), "c1n", "c1 <= tc ? p1 : c1 xnor c0", qrst="p", sz=SLOW)
    d.tspc("fc2", "ac", ("or", ["tc", ("and", ["c2", "c10"])]), "c2n", "c2 <= tc | c2 & (c1 | c0)", qrst="p", sz=SLOW)
    d.gate("iptc", "ptc", "ptcn", "ptc")
    d.gate("itc", "tcn", "tc", "tcn")
    d.gate("ic0", "c0", "c0n", "c0", wn=0.42, wp=0.6)
    d.gate("ic1", "c1", "c1n", "c1", wn=0.42, wp=0.6)
    d.gate("ic2", "c2", "c2n", "c2", wn=0.42, wp=0.6)
    d.gate("g10", "c10", ("and", ["c1n", "c0n"]), "c10 = c1 | c0", wn=0.42, wp=0.6)
    d.gate("gx1", "x1", ("or", [("and", ["c1", "c0n"]), ("and", ["c1n", "c0"])]), "x1 = c1 xnor c0", wn=0.42, wp=0.6)

    # wire estimates: shared nets and fb, then every stack node
    for k, n in enumerate(SHARED):
        s.cap(-400 + 120 * k, 3000, n, "3f")
    s.cap(-400 + 120 * len(SHARED), 3000, "fb", "20f")
    for k, n in enumerate(d.inner):
        s.cap(-400 + 120 * k, 3200, n, "3f")
    return s


if __name__ == "__main__":
    xsch.run("hipq_div", build)
