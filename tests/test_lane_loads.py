"""Every phase's lane load in the tree is 4 x 200 fF of kit MIM.

The specification's lane load (HIPQ specification, Readings: lane loads) is
four lanes of 200 fF on each of the four phases, behind 20 fF of wire. The
kit's MIM subcircuit (sky130_fd_pr__cap_mim_m3_1) takes w and l; its `mult`
enters only the mismatch term, so one instance with mult = 4 is 200 fF, not
800: only the instance multiplier m, or more instances, multiply it.

Read here: every .sp deck under benches/, flattened through the
subcircuits it defines, with hipq_qbuf's four phase outputs (ports 7 to 10)
as the phases; and the lane-load helper of hipq/benchlib.py, as the Python
benches call it (one call a phase, bl.lane_loads(ph, ph)). Capacitance from
the kit's nominal parameters: 2 fF/um2 x (w + 0.15)(l + 0.15).
"""
import re
from pathlib import Path

import pytest

from hipq import benchlib as bl

ROOT = Path(__file__).resolve().parent.parent
MIMS = ("sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__cap_mim_m3_2")
CA_F_UM2 = 2e-15          # sw_cap_mim_ca at nominal
DW_UM = 0.15              # sw_cap_mim_dw at nominal, in um
LANE_F = 200e-15
LANES = 4
GROUNDS = {"0", "gnd", "vss"}
QBUF_PHASES = (6, 7, 8, 9)   # ck0 ck90 ck180 ck270 among hipq_qbuf's ports


class DeckError(ValueError):
    """A deck that cannot be read for its lane loads."""


def logical_lines(text):
    """Lines with continuations joined and comments dropped, lower case."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise DeckError(f"continuation with nothing to continue: {raw!r}")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return [l.lower() for l in out]


def _number(tok):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", tok)
    if not m:
        raise DeckError(f"not a number: {tok!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def split_instance(line):
    """(name, nodes, model, params) of an X line."""
    line = re.sub(r"\s*=\s*", "=", line)
    toks = line.split()
    pos = [t for t in toks[1:] if "=" not in t]
    if len(pos) < 2:
        raise DeckError(f"an instance with no subcircuit: {line!r}")
    params = {}
    for t in toks[1:]:
        if "=" in t:
            k, v = t.split("=", 1)
            params[k] = v
    return toks[0], pos[:-1], pos[-1], params


def parse(text):
    """(top-level lines, {subckt name: (ports, body lines)})."""
    top, subs, cur = [], {}, None
    for line in logical_lines(text):
        if line.startswith(".subckt"):
            toks = re.sub(r"\s*=\s*", "=", line).split()
            if len(toks) < 2:
                raise DeckError(f"a .subckt with no name: {line!r}")
            cur = toks[1]
            subs[cur] = ([t for t in toks[2:] if "=" not in t], [])
        elif line.startswith(".ends"):
            if cur is None:
                raise DeckError(".ends with no .subckt")
            cur = None
        elif cur is not None:
            subs[cur][1].append(line)
        elif line.startswith(".control"):
            top.append(line)
        else:
            top.append(line)
    if cur is not None:
        raise DeckError(f".subckt {cur} has no .ends")
    return top, subs


def flatten(lines, subs, mapping=None, prefix="", mult=1, depth=0):
    """Every kit MIM and hipq_qbuf instance, its nodes mapped to the top:
    yields ('mim', (a, b), farads a unit, count) and ('qbuf', nodes)."""
    if depth > 20:
        raise DeckError("subcircuits nested too deep")
    mapping = mapping or {}

    def node(n):
        if n in GROUNDS:
            return n
        return mapping.get(n, prefix + n)

    in_control = False
    for line in lines:
        if line.startswith(".control"):
            in_control = True
            continue
        if line.startswith(".endc"):
            in_control = False
            continue
        if in_control or not line.startswith("x"):
            continue
        name, nodes, model, params = split_instance(line)
        m = _number(params.get("m", "1"))
        if m != int(m) or m < 1:
            raise DeckError(f"{name}: m = {m} is not a whole count")
        count = mult * int(m)
        if model in MIMS:
            if len(nodes) != 2:
                raise DeckError(f"{name}: a MIM with {len(nodes)} nodes")
            try:
                w, l = _number(params["w"]), _number(params["l"])
            except KeyError as exc:
                raise DeckError(f"{name}: a MIM with no {exc.args[0]}") from exc
            farads = CA_F_UM2 * (w + DW_UM) * (l + DW_UM)
            yield "mim", (node(nodes[0]), node(nodes[1])), farads, count
        elif model == "hipq_qbuf":
            yield "qbuf", [node(n) for n in nodes]
        elif model in subs:
            ports, body = subs[model]
            if len(ports) != len(nodes):
                raise DeckError(f"{name}: {len(nodes)} nodes for {model}'s {len(ports)} ports")
            sub_map = {p: node(n) for p, n in zip(ports, nodes)}
            yield from flatten(body, subs, sub_map, f"{prefix}{name}.", count, depth + 1)


def lane_loads(text):
    """{phase net: [(farads a unit, count), ...]} of kit MIM from each
    hipq_qbuf phase output to ground. A deck with no hipq_qbuf gives {}."""
    top, subs = parse(text)
    items = list(flatten(top, subs))
    phases = []
    for it in items:
        if it[0] == "qbuf":
            if len(it[1]) != 11:
                raise DeckError(f"hipq_qbuf with {len(it[1])} nodes, not 11")
            phases += [it[1][i] for i in QBUF_PHASES]
    out = {}
    for ph in phases:
        units = []
        for it in items:
            if it[0] != "mim":
                continue
            a, b = it[1]
            if ph in (a, b) and ({a, b} - {ph}) <= GROUNDS and a != b:
                units.append((it[2], it[3]))
        out[ph] = units
    return out


def lane_load_problems(text):
    """What is wrong with each phase's lane load: [] when every phase
    carries exactly LANES units of 200 fF (1 % either way)."""
    bad = []
    for ph, units in lane_loads(text).items():
        n = sum(c for _, c in units)
        total = sum(f * c for f, c in units)
        if n != LANES or any(abs(f / LANE_F - 1) > 0.01 for f, _ in units):
            bad.append(f"{ph}: {n} MIM units, {total * 1e15:.0f} fF "
                       f"(want {LANES} x {LANE_F * 1e15:.0f} fF)")
    return bad


# --- the tree -----------------------------------------------------------------

DECKS = sorted((ROOT / "benches").rglob("*.sp"))


def test_tree_has_decks_with_lane_loads():
    # the decks that load hipq_qbuf must be found, or the test reads nothing
    loaded = [p for p in DECKS if lane_loads(p.read_text())]
    assert len(loaded) >= 2, f"only {loaded} load hipq_qbuf"


@pytest.mark.parametrize("deck", DECKS, ids=[str(p.relative_to(ROOT)) for p in DECKS])
def test_deck_lane_loads(deck):
    assert lane_load_problems(deck.read_text()) == []


def _helper_deck():
    d = "xq vdd 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf\n"
    for ph in bl.PHASES:
        d += bl.lane_loads(ph, ph)
    return d


def test_benchlib_helper():
    loads = lane_loads(_helper_deck())
    assert sorted(loads) == sorted(bl.PHASES)
    assert lane_load_problems(_helper_deck()) == []


# the Python benches and deck builders that drive the phases: those that
# instantiate hipq_qbuf or hipq_analog (which holds it), in benches/ and
# hipq/ (an instance line ends in the phases and the cell's name)
_INSTANCE = re.compile(r"ck270 cdiv hipq_qbuf|ck270 hipq_analog")
PY_BENCHES = sorted(p for p in [*(ROOT / "benches").glob("*.py"), *(ROOT / "hipq").glob("*.py")]
                    if _INSTANCE.search(p.read_text()) or "ring.circuit(" in p.read_text()
                    or "bl.ring_loaded(" in p.read_text())


def test_python_benches_found():
    names = {p.name for p in PY_BENCHES}
    assert {"ring.py", "bank.py", "div.py", "jitter.py", "fit.py", "tloop.py"} <= names


@pytest.mark.parametrize("bench", PY_BENCHES, ids=[p.name for p in PY_BENCHES])
def test_python_benches_use_the_helper(bench):
    """A Python bench that instantiates hipq_qbuf (or hipq_analog, which
    holds it) loads every phase through bl.lane_loads, in a loop over
    bl.PHASES, and places no MIM of its own on a phase; one that reuses
    another bench's deck functions inherits them."""
    text = bench.read_text()
    if re.search(r"^import ring\b", text, re.M) and "ring.circuit(" in text:
        text = (ROOT / "benches" / "ring.py").read_text()
    if "bl.ring_loaded(" in text:
        # hipq.benchlib.ring_loaded places the ring, qbuf and the lane loads
        text = (ROOT / "hipq" / "benchlib.py").read_text()
    assert re.search(r"for (\w+) in (?:bl\.)?PHASES:\s*\n\s*\w+ \+= (?:bl\.)?lane_loads\(\1, \1\)",
                     text), \
        "no bl.lane_loads call for every phase"
    assert not re.search(r"ck(0|90|180|270)\b[^\n]*cap_mim", text)


# --- the test's own cases ----------------------------------------------------

QBUF = "xqbuf vdd 0 ip in qp qn ck0 ck90 ck180 ck270 cdiv hipq_qbuf\n"


def _four(mim_line_for):
    return QBUF + "".join(mim_line_for(ph) for ph in ("ck0", "ck90", "ck180", "ck270"))


def test_case_four_instances_pass():
    d = _four(lambda ph: "".join(
        f"xl{ph}{k} {ph} 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=1\n" for k in range(4)))
    assert lane_load_problems(d) == []


def test_case_m4_passes():
    d = _four(lambda ph: f"xl{ph} {ph} 0 sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 m=4\n")
    assert lane_load_problems(d) == []


def test_case_mult4_fails():
    # one instance with mult = 4: the kit's model gives 200 fF, not 800
    d = _four(lambda ph: f"xl{ph} {ph} 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mult=4\n")
    bad = lane_load_problems(d)
    assert len(bad) == 4 and all("1 MIM units, 200 fF" in b for b in bad)


def test_case_three_instances_fail():
    d = _four(lambda ph: "".join(
        f"xl{ph}{k} {ph} 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n"
        for k in range(3 if ph == "ck90" else 4)))
    assert lane_load_problems(d) == ["ck90: 3 MIM units, 600 fF (want 4 x 200 fF)"]


def test_case_wrong_size_fails():
    # four 100 fF units (w = l = 6.92): 400 fF
    d = _four(lambda ph: f"xl{ph} {ph} 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=4\n")
    assert len(lane_load_problems(d)) == 4


def test_case_missing_load_fails():
    d = QBUF + "".join(f"xl{k} ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n" for k in range(4))
    assert lane_load_problems(d) == [f"{ph}: 0 MIM units, 0 fF (want 4 x 200 fF)"
                                     for ph in ("ck90", "ck180", "ck270")]


def test_case_subcircuit_and_continuation():
    d = QBUF + """.subckt lanes a vss
xl1 a vss sky130_fd_pr__cap_mim_m3_1 W=9.85
+ L=9.85
xl2 a vss sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85
.ends
""" + "".join(f"xa{ph} {ph} 0 lanes m=2\n" for ph in ("ck0", "ck90", "ck180", "ck270"))
    assert lane_load_problems(d) == []
    # the same subcircuit once a phase: 2 units
    d1 = d.replace(" m=2", "")
    assert len(lane_load_problems(d1)) == 4


def test_case_garbled_fails():
    for bad in (QBUF + "xl ck0 0 sky130_fd_pr__cap_mim_m3_1 w=abc l=9.85\n",
                QBUF + "xl ck0 0 sky130_fd_pr__cap_mim_m3_1 l=9.85\n",
                QBUF + ".subckt lanes a vss\nxl1 a vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85\n",
                "+ w=1\n",
                QBUF + "xl ck0 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 m=1.5\n",
                "xqbuf vdd 0 ip in qp qn ck0 hipq_qbuf\n"):
        with pytest.raises(DeckError):
            lane_load_problems(bad)
