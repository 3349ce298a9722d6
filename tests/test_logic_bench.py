"""Tests of the logic bench's readers (benches/logic.py): the case `logic`'s
output of the model harness and the reset test's figure, each with a known
answer, a FAIL line that counts, and missing or garbled lines that fail."""
import importlib.util
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
lb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(lb)

CHECKS = ("cal_fail_above_band_top", "watch_healthy_ref_fb_20_170mhz", "ring_stall")

GOOD = """\
# fit corner tt
PASS cal_fail_above_band_top
PASS watch_healthy_ref_fb_20_170mhz
PASS ring_stall
failures = 0
assert_failures = 0
benches/sv/hipq_tb.sv:408: $finish called at 1325808445845 (1fs)
"""


def test_all_checks_pass():
    failures, checks = lb.logic_result(GOOD, CHECKS)
    assert failures == 0
    assert checks == [(name, True, "") for name in CHECKS]


def test_a_failed_check_counts_and_is_named():
    text = GOOD.replace("PASS watch_healthy_ref_fb_20_170mhz",
                        "FAIL: watch_healthy_ref_fb_20_170mhz a flag (or no SEARCH) at fb MHz: 25")
    text = text.replace("failures = 0\nassert", "failures = 1\nassert")
    failures, checks = lb.logic_result(text, CHECKS)
    assert failures == 1
    assert ("watch_healthy_ref_fb_20_170mhz", False,
            "a flag (or no SEARCH) at fb MHz: 25") in checks
    assert ("ring_stall", True, "") in checks


def test_a_fail_line_counts_when_the_harness_says_zero():
    # the harness's own count says 0, yet a check printed FAIL: 1, not 0
    text = GOOD.replace("PASS ring_stall", "FAIL: ring_stall band 17 held: CAL_FAIL not reached")
    failures, checks = lb.logic_result(text, CHECKS)
    assert failures == 1
    assert ("ring_stall", False, "band 17 held: CAL_FAIL not reached") in checks


def test_assertions_count():
    text = GOOD.replace(
        "failures = 0\nassert_failures = 0",
        "FAIL: assert t=3.140 us: illegal transition LOCKED -> SEARCH\n"
        "FAIL: assert t=5.000 us: pump current in FREEZE\n"
        "failures = 2\nassert_failures = 2")
    failures, checks = lb.logic_result(text, CHECKS)
    assert failures == 2
    assert all(passed for _, passed, _ in checks)   # no check of their own
    # assertions counted by the harness with fewer FAIL lines printed: its count
    text3 = text.replace("failures = 2\nassert_failures = 2", "failures = 3\nassert_failures = 3")
    assert lb.logic_result(text3, CHECKS)[0] == 3


def test_the_larger_count_wins_in_both_orders():
    # the harness counts 4, one FAIL line printed: 4
    text = GOOD.replace("PASS ring_stall", "FAIL: ring_stall why").replace(
        "failures = 0\nassert", "failures = 4\nassert")
    assert lb.logic_result(text, CHECKS)[0] == 4
    # the harness counts 1, two FAIL lines printed: 2
    text = GOOD.replace("PASS ring_stall", "FAIL: ring_stall why").replace(
        "PASS cal_fail_above_band_top", "FAIL: cal_fail_above_band_top why").replace(
        "failures = 0\nassert", "failures = 1\nassert")
    assert lb.logic_result(text, CHECKS)[0] == 2


def test_a_check_not_reported_is_a_failure():
    text = GOOD.replace("PASS ring_stall\n", "")
    failures, checks = lb.logic_result(text, CHECKS)
    assert failures == 1
    assert ("ring_stall", False, "not reported") in checks


@pytest.mark.parametrize("bad", [
    GOOD.replace("failures = 0\n", ""),                           # no failures figure
    GOOD.replace("assert_failures = 0\n", ""),                    # the run did not finish
    GOOD.replace("failures = 0\nassert", "failures = two\nassert"),
    GOOD.replace("failures = 0\nassert", "failures = 1.5\nassert"),
    GOOD.replace("failures = 0\nassert", "failures = -1\nassert"),
    GOOD.replace("failures = 0\nassert", "failures =0\nassert"),
    GOOD.replace("PASS ring_stall", "FAIL:"),                      # a FAIL line with no text
    GOOD.replace("PASS ring_stall", "PASS"),                       # a PASS line with no name
    GOOD.replace("PASS ring_stall", "PASS ring_stall twice"),
    GOOD.replace("PASS ring_stall", "PASS ring_stall\nFAIL: ring_stall again"),
    GOOD.replace("# fit corner tt", "FATAL: fit file x line 3: key given twice"),
    "",
])
def test_garbled_or_missing_output_fails(bad):
    with pytest.raises(lb.LogicBenchError):
        lb.logic_result(bad, CHECKS)


def test_reset_figure():
    assert lb.reset_result("reset_unknowns = 0\n") == 0
    assert lb.reset_result("reset_unknowns = 17\n") == 17


@pytest.mark.parametrize("bad", [
    "",
    "reset test failed: missing tool: yosys\n",
    "reset_unknowns = x\n",
    "reset_unknowns = -2\n",
    "reset_unknowns =3\n",
    "reset_unknowns = 0\nreset_unknowns = 0\n",
])
def test_reset_garbled_or_missing_fails(bad):
    with pytest.raises(lb.LogicBenchError):
        lb.reset_result(bad)


def test_every_expected_check_is_in_the_harness():
    # a name the harness no longer prints would only ever read "not reported"
    src = (ROOT / "benches" / "sv" / "hipq_logic.svh").read_text()
    states = re.search(r"S_LIST\[10\] = '\{([A-Z_, ]+)\}", src).group(1).replace(" ", "").split(",")
    writes = re.findall(r"lg_n_write\((\d+), (\d+)\)", src)
    made = {f"ref_loss_{s}" for s in states} | {f"n_write_{a}_to_{b}" for a, b in writes}
    for name in lb.CHECKS:
        assert f'"{name}"' in src or name in made, name


def ring(b, v):
    """A made-up bank: band 21 at 780 MHz at 0 V, 5 % a code, Kvco/f 0.1 per V."""
    return 780e6 * 1.05 ** (b - 21) * (1 + 0.1 * v)


def test_ring_plan_known_answer():
    pts, cal = lb.plan_ring(ring, 0.797)
    # N = 16, 800 MHz: the search 16, 24, 20, 22, 21 ends on 21, which the check passes
    assert cal["N = 16"] == ({21}, False)
    assert {(b, 0.0) for b in (16, 24, 20, 22, 21)} <= pts
    # the override case's neighbours at the ties
    assert {(b, v) for b in (20, 21, 22) for v in (-0.8, 0.8)} <= pts
    # N = 10 and 15 (the N writes; band 20 counts 31 or 32 at N = 15, so
    # the search may end on 19); N = 11 to 14 are no case's
    assert cal["N = 10"] == ({11}, False) and cal["N = 15"] == ({19, 20}, False)
    assert not any(f"N = {n}" in cal for n in range(11, 15))
    # the bank's ends: 8 % out, 1.5 % in and 2 % out at the ties. Band 31's
    # top at +0.797 V is 1371.80 MHz, band 0's bottom at -0.797 V 257.66 MHz
    assert sorted(k for k in cal if " at " in k) == sorted([
        "N = 16 at 1482.0 MHz", "N = 10 at 238.5 MHz",
        "N = 16 at 1351.5 MHz", "N = 10 at 261.5 MHz",
        "N = 16 at 1399.2 MHz", "N = 10 at 252.6 MHz"])
    for out in ("N = 16 at 1482.0 MHz", "N = 10 at 238.5 MHz",
                "N = 16 at 1399.2 MHz", "N = 10 at 252.6 MHz"):
        assert cal[out] == (set(), True), out
    assert cal["N = 16 at 1351.5 MHz"] == ({31}, False)
    assert cal["N = 10 at 261.5 MHz"] == ({0}, False)
    assert {(b, 0.0) for b in (28, 30, 31, 8, 4, 2, 1)} <= pts
    assert {(0, -0.8), (0, 0.8), (31, -0.8), (31, 0.8)} <= pts
    # band 0 is read only at the ties: no point at 0 V
    assert (0, 0.0) not in pts
    # the stall case: band 22 (819 MHz) is nearest 800 MHz, so band 18
    assert {(18, 0.0), (18, 0.8)} <= pts
    # every band has two points at least; a band the search reads at 0 V alone gets +0.8 V
    bands = {b for b, _ in pts}
    assert all(sum(1 for bb, _ in pts if bb == b) >= 2 for b in bands)
    assert {(24, 0.8), (28, 0.8), (1, 0.8)} <= pts and (24, -0.8) not in pts


def test_ring_plan_passes_a_missing_point_on():
    def partial(b, v):
        if b == 24:
            raise KeyError((b, v))
        return ring(b, v)
    with pytest.raises(KeyError):
        lb.plan_ring(partial, 0.797)


class FakeTable:
    """Stands in for hipq.fit.RingTable: records each batch and the margin
    each point was scheduled with, answers from ring()."""

    def __init__(self, c, guess16, *args):
        self.f, self.batches_seen, self.batches = {}, [], 0

    def measure(self, keys):
        keys = sorted({k for k in keys if k not in self.f})
        if keys:
            self.batches += 1
            self.batches_seen.append({k: self.estimate(*k)[1] for k in keys})
            self.f.update({k: ring(*k) for k in keys})

    def get(self, b, v):
        if (b, v) not in self.f:
            raise KeyError((b, v))
        return self.f[(b, v)]

    def estimate(self, b, v):
        # hipq.fit's: 2.2 with nothing measured, else 1.25 + 0.05 a code to 1.8
        if not self.f:
            return 600e6, 2.2
        return ring(b, v), min(1.25 + 0.05 * abs(b - 16), 1.8)


def test_ring_margins(monkeypatch):
    monkeypatch.setattr(lb.ft, "RingTable", FakeTable)
    ring_fit, cal, table = lb.measure_ring({}, 0.797)
    first, rest = table.batches_seen
    # code 16 first, then the plan in one batch, each point's margin held
    # to 1.3 (the guess's 2.2, band 20's 1.45 and band 24's 1.65 held; code
    # 16's own +0.8 V point keeps 1.25)
    assert first == {(16, 0.0): 1.3}
    assert rest[(20, 0.0)] == 1.3 and rest[(24, 0.0)] == 1.3
    assert rest[(31, 0.8)] == 1.3 and rest[(0, -0.8)] == 1.3 and rest[(16, 0.8)] == 1.25
    assert {(b, v) for b in ring_fit for v in ring_fit[b]} == set(first) | set(rest)
    assert cal["N = 16"] == ({21}, False)


def test_unlucky_labels_counts_an_n_that_can_fail_not_the_targets_out_of_reach():
    cal = {"N = 10": ([17], False), "N = 16": ([31], True),
           "N = 16 at 1131.5 MHz": ([], True), "N = 15": ([25, 26], False)}
    assert lb.unlucky_labels(cal) == ["N = 16"]
    # the order of the labels does not change what is counted
    assert lb.unlucky_labels(dict(reversed(list(cal.items())))) == ["N = 16"]
    assert lb.unlucky_labels({"N = 10": ([8], True), "N = 16": ([27], True)}) == ["N = 10", "N = 16"]
    assert lb.unlucky_labels({"N = 10": ([17], False)}) == []
