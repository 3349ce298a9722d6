"""Tests of the flow bench's readers (benches/flow.py): each corner's timing
report, the worst slack over the slow and fast corners (in both orders), the
power report, and the detailed route's violations, each with a known answer
from a routed run of hipq_ctrl (tests/cases/flow/), and missing or garbled
input that must raise."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
_spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
fb = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(fb)


def case(name):
    return (CASES / name).read_text()


# ---- timing ---------------------------------------------------------------------


def test_corner_slacks_known_answer():
    assert fb.corner_slacks(case("slow.rpt")) == (0.3388, 0.2358)
    assert fb.corner_slacks(case("fast.rpt")) == (1.6265, 0.1551)


def test_worst_over_slow_and_fast():
    # setup is worst at slow, hold at fast
    setup, hold, per = fb.worst_slacks({"slow": case("slow.rpt"), "fast": case("fast.rpt")})
    assert (setup, hold) == (0.3388, 0.1551)
    assert per == {"slow": (0.3388, 0.2358), "fast": (1.6265, 0.1551)}


def test_worst_over_the_corners_swapped():
    # the same reports under each other's names: setup worst at fast, hold at slow
    setup, hold, per = fb.worst_slacks({"fast": case("slow.rpt"), "slow": case("fast.rpt")})
    assert (setup, hold) == (0.3388, 0.1551)
    assert per["fast"] == (0.3388, 0.2358)


def test_negative_slack_keeps_its_sign():
    text = case("fast.rpt").replace("worst slack min 0.1551", "worst slack min -0.0420")
    setup, hold, _ = fb.worst_slacks({"slow": case("slow.rpt"), "fast": text})
    assert (setup, hold) == (0.3388, -0.042)


def test_a_missing_corner_raises():
    with pytest.raises(fb.FlowError, match="fast"):
        fb.worst_slacks({"slow": case("slow.rpt")})


@pytest.mark.parametrize("edit", [
    ("worst slack max 0.3388\n", ""),                                   # no setup line
    ("worst slack min 0.2358\n", ""),                                   # no hold line
    ("worst slack max 0.3388", "worst slack max 0.3388 ns"),            # garbled
    ("worst slack max 0.3388", "worst slack max INF"),                  # not finite
    ("worst slack max 0.3388", "worst slack max 0,3388"),               # not a number
    ("worst slack min 0.2358\n", "worst slack min 0.2358\nworst slack min 0.5\n"),  # twice
    ("== check_setup\n", ""),                                           # no check_setup
    ("== end check_setup\n",                                            # check_setup finds
     "Warning: There are 2 unconstrained endpoints.\n== end check_setup\n"),
])
def test_a_garbled_timing_report_raises(edit):
    text = case("slow.rpt")
    assert edit[0] in text
    with pytest.raises(fb.FlowError):
        fb.worst_slacks({"slow": text.replace(edit[0], edit[1], 1), "fast": case("fast.rpt")})


def test_an_empty_timing_report_raises():
    with pytest.raises(fb.FlowError):
        fb.corner_slacks("")


# ---- power ----------------------------------------------------------------------


def test_power_known_answer():
    # Total 1.428002e-03 W
    assert fb.total_power_mw(case("typ.rpt")) == pytest.approx(1.428002, abs=1e-9)


@pytest.mark.parametrize("edit", [
    ("Total                7.931505e-04 6.348465e-04 5.116894e-09 1.428002e-03 100.0%\n", ""),
    ("6.348465e-04 5.116894e-09 1.428002e-03 100.0%", "6.348465e-04 5.116894e-09 100.0%"),
    ("1.428002e-03 100.0%", "2.856004e-03 100.0%"),                    # does not add up
    ("1.428002e-03 100.0%", "1.428002e-03 nan%"),
    ("== check_setup\n", ""),
])
def test_a_garbled_power_report_raises(edit):
    text = case("typ.rpt")
    assert edit[0] in text
    with pytest.raises(fb.FlowError):
        fb.total_power_mw(text.replace(edit[0], edit[1], 1))


def test_two_total_rows_raise():
    text = case("typ.rpt")
    row = [ln for ln in text.splitlines() if ln.startswith("Total")][0]
    with pytest.raises(fb.FlowError):
        fb.total_power_mw(text + row + "\n")


# ---- routing ----------------------------------------------------------------------


def test_clean_route():
    assert fb.route_violations(case("route.log"), case("route_drc.rpt")) == (0, 0)


def test_violations_left_are_counted():
    log = case("route.log").replace("Start 5th guides tiles iteration.\n[INFO DRT-0199]   Number of violations = 0.",
                                    "Start 5th guides tiles iteration.\n[INFO DRT-0199]   Number of violations = 3.")
    assert fb.route_violations(log, case("route_drc_3.rpt")) == (3, 0)


def test_antenna_violations_are_counted():
    log = case("route.log")
    i = log.rindex("Found 0 net violations.")
    log = log[:i] + "Found 2 net violations." + log[i + len("Found 0 net violations."):]
    assert fb.route_violations(log, case("route_drc.rpt")) == (0, 2)


@pytest.mark.parametrize("log_edit,drc", [
    (("[INFO DRT-0198] Complete detail routing.\n", ""), "route_drc.rpt"),   # did not complete
    (("Number of violations = 0.", "Number of violations = x."), "route_drc.rpt"),
    ((None, None), "route_drc_3.rpt"),                                      # log 0, report 3
    (("[INFO ANT-0002]", "[INFO ANT-0003]"), "route_drc.rpt"),              # no antenna check
    (("Found 0 net violations.", "Found some net violations."), "route_drc.rpt"),
])
def test_a_garbled_route_raises(log_edit, drc):
    log = case("route.log")
    if log_edit[0] is not None:
        assert log_edit[0] in log
        log = log.replace(log_edit[0], log_edit[1])
    with pytest.raises(fb.FlowError):
        fb.route_violations(log, case(drc))


def test_no_count_of_violations_raises():
    log = "\n".join(ln for ln in case("route.log").splitlines() if "Number of violations" not in ln)
    with pytest.raises(fb.FlowError):
        fb.route_violations(log, "")


def test_a_missing_report_raises(tmp_path):
    with pytest.raises(fb.FlowError, match="missing"):
        fb._read(tmp_path / "5_route_drc.rpt")
