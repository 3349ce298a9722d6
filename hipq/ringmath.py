"""Figures of the ring and bank benches from measured band frequencies.

A band is measured at the control points of the window (vctl = -0.8, -0.4,
0, +0.4, +0.8 V) and out at both rails (vctl = -1.8 and +1.8 V). Frequencies
are in any one unit (the bench uses MHz); a point where the ring did not
oscillate is None. Every function raises RingMathError on a missing,
non-numeric, non-finite or non-positive input: a hole in the data never
becomes a figure.
"""

from __future__ import annotations

import math

WINDOW = (-0.8, -0.4, 0.0, 0.4, 0.8)
RAIL_SWEEP = (-1.8, -0.8, -0.4, 0.0, 0.4, 0.8, 1.8)


class RingMathError(ValueError):
    """The figures cannot be formed from the data given."""


def _freq(x, what):
    if x is None or isinstance(x, bool):
        raise RingMathError(f"{what}: no frequency")
    try:
        f = float(x)
    except (TypeError, ValueError) as exc:
        raise RingMathError(f"{what}: not a number: {x!r}") from exc
    if not math.isfinite(f) or f <= 0:
        raise RingMathError(f"{what}: not a positive finite frequency: {x!r}")
    return f


def band_span(freqs):
    """(bottom, top) of one band over the window: the least and the greatest
    of its frequencies at the window's control points."""
    fs = [_freq(f, f"window point {i}") for i, f in enumerate(freqs)]
    if len(fs) < 2:
        raise RingMathError("a band needs at least two window points")
    return min(fs), max(fs)


def overlap_pct(spans):
    """Least overlap, in percent, of adjacent codes over a list of
    (bottom, top) spans in code order (band 0 first).

    For codes b and b+1 the overlap is 100 x (top(b) - bottom(b+1)) /
    bottom(b+1). A code whose band does not lie wholly above its
    predecessor's (its bottom or its top not above the predecessor's) counts
    as -100.
    """
    spans = list(spans)
    if len(spans) < 2:
        raise RingMathError("overlap needs at least two bands")
    clean = []
    for b, s in enumerate(spans):
        try:
            lo, hi = s
        except (TypeError, ValueError) as exc:
            raise RingMathError(f"band {b}: not a (bottom, top) pair: {s!r}") from exc
        lo, hi = _freq(lo, f"band {b} bottom"), _freq(hi, f"band {b} top")
        if hi < lo:
            raise RingMathError(f"band {b}: top {hi} below bottom {lo}")
        clean.append((lo, hi))
    worst = None
    for (lo0, hi0), (lo1, hi1) in zip(clean, clean[1:]):
        if lo1 <= lo0 or hi1 <= hi0:
            ov = -100.0
        else:
            ov = 100.0 * (hi0 - lo1) / lo1
        worst = ov if worst is None else min(worst, ov)
    return worst


def stalls(sweep):
    """True if a band stalls or folds back over the rail sweep: a point with
    no oscillation (None), or a frequency that does not rise strictly from
    each control point to the next (vctl = -1.8 ... +1.8 V in order).
    Any other missing or garbled value raises RingMathError."""
    sweep = list(sweep)
    if len(sweep) != len(RAIL_SWEEP):
        raise RingMathError(f"{len(sweep)} points, expected {len(RAIL_SWEEP)}")
    if any(f is None for f in sweep):
        for i, f in enumerate(sweep):
            if f is not None:
                _freq(f, f"point {i}")
        return True
    fs = [_freq(f, f"point {i}") for i, f in enumerate(sweep)]
    return any(b <= a for a, b in zip(fs, fs[1:]))


def rail_stalls(sweeps):
    """Number of bands that stall or fold back, over a list of rail sweeps."""
    sweeps = list(sweeps)
    if not sweeps:
        raise RingMathError("no bands")
    return sum(1 for s in sweeps if stalls(s))


def kvco_per_volt(f_minus, f_zero, f_plus, dv=0.8):
    """Kvco/f per volt at vctl = 0, from the points at -dv/2 and +dv/2:
    (f(+dv/2) - f(-dv/2)) / dv / f(0). Negative when the frequency falls as
    vctl rises."""
    fm = _freq(f_minus, "f at -dv/2")
    f0 = _freq(f_zero, "f at 0")
    fp = _freq(f_plus, "f at +dv/2")
    if not (math.isfinite(dv) and dv > 0):
        raise RingMathError(f"dv must be positive, not {dv}")
    return (fp - fm) / dv / f0


def kvco_range(triples, dv=0.8):
    """(least, greatest) Kvco/f per volt over (f(-dv/2), f(0), f(+dv/2))
    triples, one a band."""
    ks = [kvco_per_volt(*t, dv=dv) for t in triples]
    if not ks:
        raise RingMathError("no bands")
    return min(ks), max(ks)


def local_slopes(freqs, vctl=WINDOW):
    """Kvco/f per volt on each segment between adjacent window points of one
    band: for points (v1, f1) and (v2, f2), (f2 - f1) / (v2 - v1) divided by
    the segment's mean frequency (f1 + f2) / 2. The points are taken in the
    order given, which must be strictly rising in vctl. Negative where the
    frequency falls as vctl rises."""
    fs = [_freq(f, f"window point {i}") for i, f in enumerate(freqs)]
    vs = []
    for i, v in enumerate(vctl):
        try:
            x = float(v)
        except (TypeError, ValueError) as exc:
            raise RingMathError(f"vctl {i}: not a number: {v!r}") from exc
        if not math.isfinite(x):
            raise RingMathError(f"vctl {i}: not finite: {v!r}")
        vs.append(x)
    if len(fs) != len(vs):
        raise RingMathError(f"{len(fs)} frequencies for {len(vs)} control points")
    if len(fs) < 2:
        raise RingMathError("a slope needs at least two points")
    if any(b <= a for a, b in zip(vs, vs[1:])):
        raise RingMathError(f"control points not strictly rising: {vs}")
    return [(f2 - f1) / (v2 - v1) / ((f1 + f2) / 2)
            for (v1, f1), (v2, f2) in zip(zip(vs, fs), zip(vs[1:], fs[1:]))]


def slope_range(bands, vctl=WINDOW):
    """(least, greatest) local Kvco/f per volt over every segment of every
    band: bands is a list of window sweeps, one a band, each at the points
    vctl (see local_slopes)."""
    bands = list(bands)
    if not bands:
        raise RingMathError("no bands")
    ks = [k for b in bands for k in local_slopes(b, vctl)]
    return min(ks), max(ks)


BANK_CODES = (0, 1, 2, 4, 8, 16, 31)


def bit_steps(freqs):
    """{bit k: deviation in percent} of each band bit's frequency step from
    its binary share of the whole span.

    freqs maps band codes to frequencies at one control voltage and must hold
    codes 0, 1, 2, 4, 8, 16 and 31 (BANK_CODES). Bit k's step is
    log(f(2^k) / f(0)); its share of the span is 2^k / 31 x log(f(31) / f(0));
    the deviation is 100 x (step - share) / share, positive where the bit
    steps too far. A bit that does not step reads -100, one that steps the
    wrong way below -100."""
    try:
        keys = set(freqs)
    except TypeError as exc:
        raise RingMathError(f"not a mapping of band codes: {freqs!r}") from exc
    missing = [b for b in BANK_CODES if b not in keys]
    if missing:
        raise RingMathError(f"bands missing: {missing}")
    f = {b: _freq(freqs[b], f"band {b}") for b in BANK_CODES}
    span = math.log(f[31] / f[0])
    if span <= 0:
        raise RingMathError(f"band 31 ({f[31]}) not above band 0 ({f[0]}): no span")
    out = {}
    for k in range(5):
        share = (2 ** k) / 31 * span
        out[k] = 100.0 * (math.log(f[2 ** k] / f[0]) - share) / share
    return out


def bit_weight_err_pct(freqs):
    """The largest deviation, in percent, of a band bit's step from its
    share of the span, either way (see bit_steps)."""
    return max(abs(e) for e in bit_steps(freqs).values())


# ---------------------------------------------------------------------------
# The ring's netlist: its device count and its control and strength devices


def _joined_lines(text):
    """SPICE lines with '+' continuations joined onto the line before."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _tokens(line):
    """Whitespace-separated words of one SPICE line; a quoted value
    (key='a * b') stays one word."""
    words, cur, quote = [], "", None
    for ch in line:
        if quote:
            cur += ch
            if ch == quote:
                quote = None
        elif ch in "'\"":
            cur += ch
            quote = ch
        elif ch.isspace():
            if cur:
                words.append(cur)
            cur = ""
        else:
            cur += ch
    if quote:
        raise RingMathError(f"unclosed quote in: {line}")
    if cur:
        words.append(cur)
    return words


def subckt_devices(netlist_text, cell="hipq_ring"):
    """The element lines of subcircuit `cell`: a list of (name, nodes,
    model, params), params a dict with lower-case keys. Element lines are
    X instances of the kit (model sky130_fd_pr__...); wire capacitors (C
    lines, an extraction's parasitics) are skipped. Anything else inside the
    cell (another subcircuit, an ideal element) raises, and so does a
    missing or unclosed subcircuit."""
    if not isinstance(netlist_text, str) or not netlist_text.strip():
        raise RingMathError("no netlist text")
    body, inside = [], False
    for line in _joined_lines(netlist_text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        key = words[0].lower()
        if not inside:
            if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside = True
            continue
        if key.startswith(".ends"):
            break
        body.append(line)
    else:
        if inside:
            raise RingMathError(f"subcircuit {cell} has no .ends")
        raise RingMathError(f"no subcircuit {cell} in the netlist")
    devices = []
    for line in body:
        if line.startswith("."):
            continue
        kind = line[0].upper()
        if kind == "C":
            continue
        words = _tokens(line)
        models = [i for i, w in enumerate(words) if w.lower().startswith("sky130_fd_pr__")]
        if kind != "X" or not models:
            raise RingMathError(f"not a kit device inside {cell}: {line}")
        i = models[0]
        params = {}
        for w in words[i + 1:]:
            if "=" not in w:
                raise RingMathError(f"unreadable parameter {w!r} in: {line}")
            k, v = w.split("=", 1)
            params[k.lower()] = v
        devices.append((words[0], words[1:i], words[i].lower(), params))
    if not devices:
        raise RingMathError(f"subcircuit {cell} holds no kit device")
    return devices


def _count_param(params, keys, line_name):
    for k in keys:
        if k in params:
            v = params[k].strip("'\"")
            try:
                x = float(v)
            except ValueError as exc:
                raise RingMathError(f"{line_name}: {k}={params[k]} is not a number") from exc
            if not math.isfinite(x) or x < 1 or x != int(x):
                raise RingMathError(f"{line_name}: {k}={params[k]} is not a positive whole count")
            return int(x)
    return 1


def device_count(netlist_text, cell="hipq_ring"):
    """Devices as an extraction counts them: every kit device instance in
    subcircuit `cell`, times its multiplicity m (or mult where m is absent)
    and, for transistors, its number of fingers nf. MIM capacitors and
    resistors count too. Raises RingMathError where a count cannot be read."""
    total = 0
    for name, _nodes, model, params in subckt_devices(netlist_text, cell):
        m = _count_param(params, ("m", "mult"), name)
        nf = _count_param(params, ("nf",), name) if "fet" in model else 1
        total += m * nf
    return total


def gated_devices(netlist_text, nets, cell="hipq_ring"):
    """(name, model) of every transistor in `cell` whose gate (its second
    node: drain, gate, source, body) is one of `nets`."""
    nets = {n.lower() for n in nets}
    out = []
    for name, nodes, model, _params in subckt_devices(netlist_text, cell):
        if "fet" not in model:
            continue
        if len(nodes) != 4:
            raise RingMathError(f"{name}: a transistor with {len(nodes)} nodes")
        if nodes[1].lower() in nets:
            out.append((name, model))
    return out


def overdrive(vgs, vth, vds=0.0):
    """Gate overdrive |Vgs| - |Vth| of one transistor at its operating point.

    vgs and vds are ngspice's operating-point values for the kit's BSIM4
    devices, which fold the device's type in: positive for a conducting
    device whose netlist names its drain and source the way they act. An
    extraction names them as it finds them, so a device's named source can
    be the terminal that acts as its drain; ngspice then reports vds < 0,
    and Vgs is taken from the other terminal, Vgs - Vds (= Vgd)."""
    g = float(vgs)
    t = float(vth)
    d = float(vds)
    if not (math.isfinite(g) and math.isfinite(t) and math.isfinite(d)):
        raise RingMathError(f"no overdrive from vgs={vgs!r}, vth={vth!r}, vds={vds!r}")
    if d < 0:
        g = g - d
    return abs(g) - abs(t)
