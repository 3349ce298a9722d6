"""Known-answer tests for hipq.divmath, the divider's count check."""
import numpy as np
import pytest

from hipq.divmath import DivMathError, clock_period, count_errors

T = 1 / 2.2e9          # clock period
REL = 10.5 * T         # release midway between clock edges 10 and 11
CLK = np.arange(0, 400) * T + 3e-12
END = CLK[-1]


def fb_edges(n, first_k=None, delay=0.3 * T, drop=None, extra=None):
    """fb rising edges of a divider by n: the first after clock edge
    first_k (1 = the first edge after the release), then every n edges."""
    ck = CLK[CLK > REL]
    k = n if first_k is None else first_k
    idx = np.arange(k - 1, ck.size, n)
    e = list(ck[idx] + delay)
    if drop is not None:
        del e[drop]
    if extra is not None:
        e.append(extra)
    return np.array(sorted(x for x in e if x <= END))


@pytest.mark.parametrize("n", [10, 11, 15, 16])
def test_right_divider_has_no_error(n):
    assert count_errors(CLK, fb_edges(n), REL, n, END) == 0


def test_period_error_in_both_directions():
    # a divider by 9 or 11 judged as 10: every period is wrong
    for wrong in (9, 11):
        fb = fb_edges(wrong, first_k=10)
        e = count_errors(CLK, fb, REL, 10, END)
        assert e >= fb.size - 1 >= 30


def test_n_minus_one_and_n_plus_one_against_16():
    assert count_errors(CLK, fb_edges(15), REL, 16, END) > 20
    assert count_errors(CLK, fb_edges(17), REL, 16, END) > 20


def test_latency_one_clock_early_or_late():
    assert count_errors(CLK, fb_edges(10, first_k=9), REL, 10, END) == 1
    assert count_errors(CLK, fb_edges(10, first_k=11), REL, 10, END) == 1
    # a delay of more than one clock period reads as one clock late
    assert count_errors(CLK, fb_edges(10, delay=1.2 * T), REL, 10, END) == 1


def test_missing_edge_in_the_middle_counts():
    fb = fb_edges(16, drop=5)
    # one period of 2N, and one period fewer than the record holds
    assert count_errors(CLK, fb, REL, 16, END) == 2


def test_divider_that_stops_counts_every_missing_period():
    fb = fb_edges(10)
    stopped = fb[:5]
    e = count_errors(CLK, stopped, REL, 10, END)
    assert e == fb.size - 5
    assert count_errors(CLK, [], REL, 10, END) == fb.size   # latency + all periods


def test_glitch_between_edges_counts():
    fb = fb_edges(10)
    glitch = fb[3] + 4 * T
    assert count_errors(CLK, fb_edges(10, extra=glitch), REL, 10, END) == 2


def test_small_jitter_passes_and_quarter_period_fails():
    fb = fb_edges(10).copy()
    fb[4] += 0.2 * T
    assert count_errors(CLK, fb, REL, 10, END) == 0
    fb[4] += 0.1 * T            # 0.3 T off: both periods around it wrong
    assert count_errors(CLK, fb, REL, 10, END) == 2


def test_clock_period_known_answer():
    assert clock_period(CLK, REL) == pytest.approx(T)
    assert clock_period(CLK * 2, REL) == pytest.approx(2 * T)


@pytest.mark.parametrize("args", [
    (CLK, [1e-9, np.nan], REL, 10, END),          # NaN edge
    (CLK, [2e-9, 1e-9], REL, 10, END),            # not increasing
    (CLK[::-1], fb_edges(10), REL, 10, END),      # clock reversed
    (CLK, fb_edges(10), REL, 1, END),             # n too small
    (CLK, fb_edges(10), REL, 10.5, END),          # n not whole
    (CLK, fb_edges(10), REL, 10, REL + 20 * T),   # record too short
    (CLK[:12], fb_edges(10), REL, 10, END),       # too few clock edges
    (np.r_[CLK[:100], CLK[100:] + T / 2], fb_edges(10), REL, 10, END),  # irregular clock
    (CLK, "garbled", REL, 10, END),               # not numbers
    (CLK, fb_edges(10), REL, 10, float("nan")),   # end not finite
    (CLK, np.r_[fb_edges(10), END + T], REL, 10, END),  # edge past the end
])
def test_garbled_input_fails(args):
    with pytest.raises(DivMathError):
        count_errors(*args)


def test_edge_delays_known_answer():
    from hipq.divmath import edge_delays
    fb = fb_edges(16, delay=0.3 * T)
    d = edge_delays(CLK, fb)
    assert d.size == fb.size
    assert np.allclose(d, 0.3 * T)
    # twice the delay reads twice as long, not the same
    assert np.allclose(edge_delays(CLK, fb_edges(16, delay=0.6 * T)), 0.6 * T)


def test_edge_delays_pick_each_edge_and_the_worst_in_both_orders():
    from hipq.divmath import edge_delays
    fb = fb_edges(10, delay=0.2 * T)
    fb2 = fb.copy()
    fb2[1] += 0.5 * T          # one late edge: 0.7 T
    d = edge_delays(CLK, fb2)
    assert d.max() == pytest.approx(0.7 * T)
    assert np.argmax(d) == 1
    fb3 = fb.copy()
    fb3[-1] += 0.5 * T         # the late edge last
    assert np.argmax(edge_delays(CLK, fb3)) == fb3.size - 1


@pytest.mark.parametrize("clk, fb", [
    (CLK, []),                         # no fb edge
    (CLK, [CLK[0] - 1e-12]),           # fb before the first clock edge
    (CLK, [1e-9, np.nan]),             # NaN
    (CLK[::-1], fb_edges(10)),         # clock reversed
    ("garbled", fb_edges(10)),         # not numbers
])
def test_edge_delays_garbled_input_fails(clk, fb):
    from hipq.divmath import edge_delays
    with pytest.raises(DivMathError):
        edge_delays(clk, fb)
