"""Known answers for the jitter estimate's arithmetic (hipq/jitter.py)."""
import math

import numpy as np
import pytest

from hipq import jitter as jm

F0 = 800e6
T = 1 / F0


# ---------------------------------------------------------------------------
# Impulse sensitivity from twin runs


def h_true(x):
    """A made-up sensitivity (rad/C) with a mean, a first and a second harmonic."""
    return 1e12 * (0.5 + 8 * np.sin(x) + 3 * np.cos(2 * x))


def synthetic_runs(q=2e-15, nk=24, gap=4, drift=2e-4):
    """Edges of a kick-free run and of a kicked run of a ring whose period
    drifts slowly (the same in both runs); each kick, at phase x of the
    kicked ring, moves every later edge by -dphi/(2 pi) T, dphi = h(x) q."""
    k = np.arange(40 + nk * gap + 10)
    t_ref = k * T + drift * T * k ** 2 / len(k)      # slow drift of the period
    t_kick = t_ref.copy()
    kicks, xs = [], []
    for j in range(nk):
        frac = (j + 0.3) / nk
        i = 20 + j * gap
        tk = t_kick[i] + frac * (t_kick[i + 1] - t_kick[i])
        x = 2 * np.pi * (tk - t_kick[i]) / (t_kick[i + 1] - t_kick[i])
        t_kick[t_kick > tk] += -h_true(x) * q / (2 * np.pi) * T
        kicks.append(tk)
        xs.append(x)
    ref = {"n1p_rise": t_ref, "n1p_fall": t_ref + 0.5 * T}
    kicked = {"n1p_rise": t_kick, "n1p_fall": t_kick + 0.5 * T}
    return ref, kicked, np.array(kicks), np.array(xs), q


def test_kick_response_reads_phase_and_shift():
    ref, kicked, kicks, xs, q = synthetic_runs()
    x, dphi, spread = jm.kick_response(ref, kicked, kicks, T, 2)
    assert spread < 1e-15
    assert np.allclose(x, xs, atol=2e-3)
    assert np.allclose(dphi, h_true(xs) * q, rtol=1e-3, atol=1e-6)


def test_a_later_edge_is_a_phase_lag():
    ref, kicked, kicks, xs, q = synthetic_runs()
    # swap the runs: every kick now reads as the opposite shift
    _, dphi_swapped, _ = jm.kick_response(kicked, ref, kicks, T, 2)
    _, dphi, _ = jm.kick_response(ref, kicked, kicks, T, 2)
    assert np.allclose(dphi_swapped, -dphi, rtol=1e-2, atol=1e-6)
    assert dphi[np.argmax(h_true(xs))] > 0


def test_fourier_fit_recovers_mean_and_rms():
    ref, kicked, kicks, xs, q = synthetic_runs()
    x, dphi, _ = jm.kick_response(ref, kicked, kicks, T, 2)
    c = jm.fourier_fit(x, dphi / q, 4)
    dc, rms = jm.isf_dc_rms(c)
    assert dc == pytest.approx(0.5e12, rel=1e-2)
    assert rms == pytest.approx(1e12 * math.sqrt(0.25 + 64 / 2 + 9 / 2), rel=1e-3)
    assert np.allclose(jm.fourier_eval(c, x), h_true(x), rtol=1e-2, atol=1e9)


def test_a_kick_too_large_or_a_missed_edge_fails():
    ref, kicked, kicks, xs, q = synthetic_runs()
    bad = dict(kicked)
    bad["n1p_rise"] = kicked["n1p_rise"].copy()
    bad["n1p_rise"][100:] += 0.3 * T
    with pytest.raises(jm.JitterError):
        jm.kick_response(ref, bad, kicks, T, 2)
    bad["n1p_rise"] = kicked["n1p_rise"][:-5]
    with pytest.raises(jm.JitterError):
        jm.kick_response(ref, bad, kicks, T, 2)
    with pytest.raises(jm.JitterError):
        jm.kick_response(ref, kicked, kicks[::-1], T, 2)
    with pytest.raises(jm.JitterError):
        jm.fourier_fit(xs[:5], xs[:5], 4)


def test_phase_lag_of_a_quarter_cycle():
    k = np.arange(50) * T
    edges = {"a": k, "b": k + 0.25 * T, "c": k + 0.99 * T}
    assert jm.phase_lag(edges, "a", "b", T) == pytest.approx(np.pi / 2, abs=1e-6)
    assert jm.phase_lag(edges, "a", "a", T) == pytest.approx(0, abs=1e-6)
    assert jm.phase_lag(edges, "a", "c", T) == pytest.approx(0.99 * 2 * np.pi, abs=1e-6)


# ---------------------------------------------------------------------------
# The ring's phase noise from device noise


F = np.array([1e4, 1e5, 1e6])
XB = 2 * np.pi * np.arange(16) / 16


def one_device(h, white, flick, nodes=("a",), signs=None):
    isf = {n: h for n in nodes}
    per = {n: (np.full((16, 3), white), np.full((16, 3), flick)) for n in nodes}
    signs = signs or {n: 1 for n in nodes}
    return jm.ring_phase_psd(F, XB, isf, {"d": per}, {"d": signs})["d"]


def test_white_noise_through_a_flat_sensitivity():
    w, fl = one_device(lambda x: np.full_like(x, 3e12), 4e-24, 0.0)
    assert np.allclose(w, 9e24 * 4e-24 / (2 * np.pi * F) ** 2, rtol=1e-9)
    assert np.all(fl == 0)


def test_flicker_needs_a_mean_sensitivity():
    # a sensitivity with no mean upconverts no flicker; a flat one does
    _, fl0 = one_device(lambda x: 3e12 * np.sin(x), 0.0, 1e-22)
    assert np.all(fl0 < 1e-12 * 9e24 * 1e-22 / (2 * np.pi * F) ** 2)
    w, fl = one_device(lambda x: np.full_like(x, 3e12), 0.0, 1e-22)
    assert np.allclose(fl, 9e24 * 1e-22 / (2 * np.pi * F) ** 2, rtol=1e-9)
    # white noise through the sine: mean of sin^2 is a half
    w, _ = one_device(lambda x: 3e12 * np.sin(x), 1e-22, 0.0)
    assert np.allclose(w, 0.5 * 9e24 * 1e-22 / (2 * np.pi * F) ** 2, rtol=1e-9)


def test_a_device_between_two_alike_nodes_cancels():
    h = lambda x: np.full_like(x, 2e12)  # noqa: E731
    w, fl = one_device(h, 1e-24, 1e-24, nodes=("a", "b"),
                       signs=jm.channel_signs("a", "b", ("a", "b")))
    assert np.all(w == 0) and np.all(fl == 0)
    w, fl = one_device(h, 1e-24, 0.0, nodes=("a", "b"), signs={"a": 1, "b": 1})
    assert np.allclose(w, 4 * 4e24 * 1e-24 / (2 * np.pi * F) ** 2)


def test_channel_signs():
    held = ("n1p", "n1n", "n2p", "n2n")
    assert jm.channel_signs("n1p", "sp", held) == {
        "n1p": -1, "n1n": 1, "n2p": 1, "n2n": 1}
    assert jm.channel_signs("sp", "n2n", held) == {
        "n1p": -1, "n1n": -1, "n2p": -1, "n2n": 1}
    assert set(jm.channel_signs("sp", "vdda", held).values()) == {1}
    s = jm.channel_signs("n1p", "n1n", held)
    assert (s["n1p"], s["n1n"], s["n2p"]) == (-1, 1, 0)


def test_node_form_matches_the_device_form_for_one_node():
    h = lambda x: 1e12 * (0.2 + np.cos(x))  # noqa: E731
    white = np.outer(1 + 0.5 * np.sin(XB), [1e-24] * 3)
    flick = np.outer(1 + 0.5 * np.cos(XB), [1e-22, 1e-23, 1e-24])
    dev = jm.ring_phase_psd(F, XB, {"a": h}, {"d": {"a": (white, flick)}},
                            {"d": {"a": -1}})["d"]
    node = jm.node_phase_psd(F, XB, h, white, flick)
    assert np.allclose(dev[0] + dev[1], node, rtol=1e-9)


# ---------------------------------------------------------------------------
# Integration


def test_flat_spectrum_integrates_to_closed_form():
    f = np.geomspace(1e3, 1e8, 51)
    l_dbc = -100.0
    s_phi = np.full_like(f, 2 * 10 ** (l_dbc / 10))
    got = jm.rms_jitter(f, s_phi, F0, 10e3, 25e6)
    want = math.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * math.pi * F0)
    assert got == pytest.approx(want, rel=1e-4)     # 14.1 ps
    assert jm.ssb_dbc(s_phi)[0] == pytest.approx(l_dbc)


def test_one_over_f2_spectrum_integrates_to_closed_form():
    f = np.geomspace(1e3, 1e8, 31)
    k = 1e3                                        # S_phi = k / f^2
    got = jm.rms_jitter(f, k / f ** 2, F0, 10e3, 25e6)
    want = math.sqrt(k * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * F0)
    assert got == pytest.approx(want, rel=1e-3)


def test_integration_refuses_bad_input():
    f = np.geomspace(1e3, 1e8, 31)
    s = np.full_like(f, 1e-10)
    with pytest.raises(jm.JitterError):
        jm.rms_jitter(f, s, F0, 100, 25e6)          # band outside the data
    with pytest.raises(jm.JitterError):
        jm.rms_jitter(f[::-1], s, F0, 10e3, 25e6)   # falling offsets
    bad = s.copy()
    bad[5] = 0.0
    with pytest.raises(jm.JitterError):
        jm.rms_jitter(f, bad, F0, 10e3, 25e6)
    bad[5] = np.nan
    with pytest.raises(jm.JitterError):
        jm.rms_jitter(f, bad, F0, 10e3, 25e6)


# ---------------------------------------------------------------------------
# The loop


R, C1, C2, N, ICP, KVCO = 29.5e3, 26e-12, 0.87e-12, 16, 28.6e-6, 80e6


def test_filter_impedance_limits():
    z = jm.filter_z(np.array([1.0, 1e9]), R, C1, C2)
    assert abs(z[0]) == pytest.approx(1 / (2 * np.pi * (C1 + C2)), rel=1e-3)
    zc2 = 1 / (2j * np.pi * 1e9 * C2)
    assert z[1] == pytest.approx(1 / (1 / zc2 + 1 / R), rel=1e-3)


def test_open_loop_gain_by_hand():
    f = np.array([1.3e6])
    z = jm.filter_z(f, R, C1, C2)
    g = jm.open_loop(f, ICP, KVCO, N, z)[0]
    want = 2 * ICP * abs(z[0]) * KVCO / (N * 2 * np.pi * 1.3e6)
    assert abs(g) == pytest.approx(want, rel=1e-9)
    assert 0.9 < abs(g) < 1.1            # crossover near 1.3 MHz (loop values)


def test_pump_noise_is_low_passed_to_its_in_band_value():
    f = np.array([1e3, 1e4, 100e6])
    z = jm.filter_z(f, R, C1, C2)
    g = jm.open_loop(f, ICP, KVCO, N, z)
    s_i = 1e-24                           # A^2/Hz, differential, into the filter
    out = jm.vctl_transfer(f, KVCO, g) * np.abs(z) ** 2 * s_i
    in_band = (N * 2 * np.pi / (2 * ICP)) ** 2 * s_i
    assert out[0] == pytest.approx(in_band, rel=1e-2)
    assert out[-1] < 1e-4 * in_band


def test_vco_noise_is_high_passed():
    f = np.array([1e3, 100e6])
    g = jm.open_loop(f, ICP, KVCO, N, jm.filter_z(f, R, C1, C2))
    h = jm.vco_transfer(g)
    assert h[0] < 1e-4
    assert h[1] == pytest.approx(1.0, abs=1e-2)


def test_nyquist_and_pump_average():
    z = np.array([1e3 + 0j, 1e3 - 5e3j])
    assert np.allclose(jm.nyquist_vnoise(z, 25.0),
                       4 * jm.K_BOLTZMANN * 298.15 * 1e3)
    with pytest.raises(jm.JitterError):
        jm.nyquist_vnoise(np.array([-1.0 + 0j]), 25.0)
    assert jm.pump_average(10.0, 2.0, 0.25) == pytest.approx(4.0)
    assert jm.pump_average(2.0, 10.0, 0.25) == pytest.approx(8.0)
    with pytest.raises(jm.JitterError):
        jm.pump_average(1.0, 1.0, 1.5)


# ---------------------------------------------------------------------------
# ngspice rawfiles


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise.m.x1.m1\tvoltage-density
\t3\tonoise.m.x1.m1.1overf\tvoltage-density
\t4\tonoise.m.x1.m1.id\tvoltage-density
\t5\tonoise_r.x2.r1\tvoltage-density
\t6\tonoise_r.x2.r1_thermal\tvoltage-density
Values:
 0\t1.000000e+03
\t5.000000e-12
\t4.000000e-12
\t3.000000e-12
\t2.645751e-12
\t3.000000e-12
\t3.000000e-12

 1\t1.000000e+04
\t5.000000e-13
\t4.000000e-13
\t0.000000e+00
\t4.000000e-13
\t3.000000e-13
\t3.000000e-13
"""


def test_read_raw_and_contributions(tmp_path):
    p = tmp_path / "n.raw"
    p.write_text(RAW)
    raw = jm.read_raw(p)
    assert raw["frequency"][1] == 1e4
    c = jm.noise_contributions(raw)
    assert set(c) == {"m.x1.m1", "r.x2.r1"}
    w, fl = c["m.x1.m1"]
    assert fl[0] == pytest.approx(9e-24) and w[0] == pytest.approx(7e-24)
    assert jm.instance_under("m.x1.m1", "x1") == "m1"


def test_complex_raw(tmp_path):
    p = tmp_path / "z.raw"
    p.write_text("Title: t\nPlotname: AC Analysis\nFlags: complex\n"
                 "No. Variables: 2\nNo. Points: 1\nVariables:\n"
                 "\t0\tfrequency\tfrequency\n\t1\tv(zp)\tvoltage\n"
                 "Values:\n 0\t1.0e3,0.0\n\t2.5e3,-4.0e2\n")
    raw = jm.read_raw(p)
    assert raw["v(zp)"][0] == 2.5e3 - 4e2j


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(jm.JitterError):
        jm.read_raw(tmp_path / "none.raw")
    p = tmp_path / "cut.raw"
    p.write_text(RAW.rsplit("\n", 3)[0] + "\n")        # values cut short
    with pytest.raises(jm.JitterError):
        jm.read_raw(p)
    p.write_text(RAW.replace("\t4.000000e-13\n\t0.0", "\tnan\n\t0.0"))
    with pytest.raises(jm.JitterError):
        jm.read_raw(p)
    p.write_text(RAW.replace("\t3.000000e-13\n", "\t3.0e-13 7\n"))
    with pytest.raises(jm.JitterError):
        jm.read_raw(p)
    p.write_text("just text\n")
    with pytest.raises(jm.JitterError):
        jm.read_raw(p)


def test_contributions_must_add_up(tmp_path):
    p = tmp_path / "n.raw"
    p.write_text(RAW.replace("\t5.000000e-12\n", "\t9.000000e-12\n"))
    with pytest.raises(jm.JitterError):
        jm.noise_contributions(jm.read_raw(p))
    with pytest.raises(jm.JitterError):
        jm.noise_contributions({"frequency": np.ones(2)})


def test_worst_estimate_in_both_orders():
    a = {30: (9e-12, -92.0), 31: (10e-12, -93.0)}
    b = dict(reversed(list(a.items())))
    for est in (a, b):
        assert jm.worst_estimate(est) == ((10e-12, 31), (-92.0, 30))
    assert jm.worst_estimate({31: (10e-12, -93.0)}) == ((10e-12, 31), (-93.0, 31))


@pytest.mark.parametrize("est", [{}, {31: (float("nan"), -93.0)},
                                 {31: (0.0, -93.0)}, {31: (1e-11, float("inf"))}])
def test_worst_estimate_refuses_bad_input(est):
    with pytest.raises(jm.JitterError):
        jm.worst_estimate(est)
