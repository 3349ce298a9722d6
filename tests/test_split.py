"""Tests of the split loop: the behavioural ring and divider against known
answers in ngspice, and the readings of the settling run and of the ten
transistor cycles on synthetic records."""
import shutil
import subprocess

import numpy as np
import pytest

from hipq import fit as ft
from hipq import split
from hipq.benchlib import BenchError
from hipq.measure import MeasureError

F_REF = 50e6
T_REF = 1 / F_REF
TABLE = [(-0.8, 714.4e6), (-0.4, 744.8e6), (0.0, 778.0e6), (0.4, 812.2e6), (0.8, 844.7e6)]


def _f(v, df_ppm=0.0):
    """The table's frequency at v, continued past its end segments."""
    vs = [p[0] for p in TABLE]
    fs = [p[1] for p in TABLE]
    i = min(max(int(np.searchsorted(vs, v)) - 1, 0), len(vs) - 2)
    f = fs[i] + (v - vs[i]) * (fs[i + 1] - fs[i]) / (vs[i + 1] - vs[i])
    return f * (1 + 1e-6 * df_ppm)


# --- the behavioural ring and divider in ngspice ---------------------------------------

def _run_osc(tmp_path, control, t_stop, df_ppm=0.0, delay=None):
    """ngspice on the bench's oscillator (and divider) lines, its control
    from a pwl source; returns the rising edges of the ring and of fb."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = "* oscillator known answers\n"
    deck += f"vc cp 0 pwl({control})\nvn cn 0 0\nrc cp 0 1k\nrn cn 0 1k\n"
    deck += split.oscillator(TABLE, df_ppm, ctl="%vd(cp cn)")
    if delay is not None:
        deck += split.divider(delay)
    deck += (".control\nset num_threads=1\n"
             f"tran 25p {t_stop:.6g} 0 25p\n"
             f"eprvcd ring_d{' fb_d' if delay is not None else ''} > {tmp_path}/osc.vcd\n"
             ".endc\n.end\n")
    (tmp_path / "osc.sp").write_text(deck)
    proc = subprocess.run(["ngspice", "-b", str(tmp_path / "osc.sp")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    ring = split.vcd_rises(tmp_path / "osc.vcd", "ring_d")
    fb = split.vcd_rises(tmp_path / "osc.vcd", "fb_d") if delay is not None else None
    return ring, fb


def test_oscillator_holds_its_table_to_10_ppm(tmp_path):
    # between points, with a start error of +500 ppm, and past the table's end
    for v, df in ((0.2577, 500.0), (0.95, 0.0), (-0.3, -200.0)):
        ring, _ = _run_osc(tmp_path, f"0 {v} 1 {v}", 200e-9, df)
        k = np.arange(ring.size)
        f = 1 / np.polyfit(k, ring, 1)[0]
        assert f / _f(v, df) - 1 == pytest.approx(0, abs=10e-6), (v, df)


def test_oscillator_step_follows_the_integral(tmp_path):
    # +0.1 V at 100 ns: the phase after it grows at the new frequency from
    # the phase reached; Kvco there is 85.5 MHz/V, so 8.5 MHz more: the
    # edges 100 cycles on come 135 ps earlier than without the step, and a
    # Kvco twice or half as large would move them by another 68 ps or more
    v1, v2, ts = 0.2, 0.3, 100e-9
    ring, _ = _run_osc(tmp_path, f"0 {v1} {ts:.6g} {v1} {ts + 1e-12:.6g} {v2}", 300e-9)
    f1, f2 = _f(v1), _f(v2)
    k = np.arange(ring.size)
    t0 = ring[0]                              # the first rise sets the phase
    phase_at_step = (ts - t0) * f1
    pred = np.where(k <= phase_at_step, t0 + k / f1, ts + (k - phase_at_step) / f2)
    assert np.max(np.abs(ring - pred)) < 3e-12
    late = k > phase_at_step + 100
    no_step = t0 + k[late] / f1
    assert np.all(no_step - ring[late] > 130e-12)
    double = np.where(k <= phase_at_step, pred, ts + (k - phase_at_step) / (f1 + 2 * (f2 - f1)))
    assert np.min(np.abs(double[late] - ring[late])) > 60e-12


def test_divider_counts_sixteen_with_its_delay(tmp_path):
    ring, fb = _run_osc(tmp_path, "0 0.2577 1 0.2577", 120e-9, 0.0, 150e-12)
    assert fb.size >= 5
    for e in fb:
        before = ring[ring <= e]
        assert e - before[-1] == pytest.approx(150e-12, abs=1e-15)
    assert split.cycle_counts(ring, fb) == [16] * (fb.size - 1)


def test_divider_rejects_a_delay_out_of_range():
    for bad in (0.0, -1e-12, 5e-9, float("nan")):
        with pytest.raises(BenchError):
            split.divider(bad)


# --- the VCD reader ---------------------------------------------------------------------

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 fs $end
$var wire 1 ! ring_d $end
$var wire 1 " fb_d $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#624219
1!
#1248439
0!
1"
#1872659
1!
"""


def test_vcd_known_answer(tmp_path):
    p = tmp_path / "a.vcd"
    p.write_text(VCD)
    assert split.vcd_rises(p, "ring_d") == pytest.approx([624219e-15, 1872659e-15], abs=1e-18)
    assert split.vcd_rises(p, "fb_d") == pytest.approx([1248439e-15], abs=1e-18)
    p.write_text(VCD.replace("1 fs", "1 ps"))
    assert split.vcd_rises(p, "ring_d")[0] == pytest.approx(624219e-12)


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1 fs $end\n", ""),
    VCD.replace("#1248439", "#12x48439"),
    VCD.replace("#1872659", "#1000"),
    VCD.replace("1!\n#1248439", "x!\n#1248439"),
    VCD.replace("$var wire 1 ! ring_d $end\n", ""),
    VCD + "garbage\n",
    VCD.replace("1!\n", "0!\n"),
])
def test_vcd_rejects_garbled(tmp_path, text):
    p = tmp_path / "a.vcd"
    p.write_text(text)
    with pytest.raises(MeasureError):
        split.vcd_rises(p, "ring_d")


def test_vcd_rejects_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        split.vcd_rises(tmp_path / "none.vcd", "ring_d")


# --- counts -------------------------------------------------------------------------------

def test_cycle_counts_known_answer_and_wrong_counts():
    ck = 0.3e-9 + np.arange(200) / 800e6
    fb = ck[::16][1:] + 0.15e-9
    counts = split.cycle_counts(ck, fb)
    assert counts == [16] * (fb.size - 1)
    assert split.count_errors(counts, 16, 10) == 0
    # a divider that counts 15 once and 17 once
    bad = fb.copy()
    bad[3:] -= 1 / 800e6
    bad[6:] += 1 / 800e6
    counts = split.cycle_counts(ck, bad)
    assert counts[2] == 15 and counts[5] == 17
    assert split.count_errors(counts, 16, 10) == 2
    # every period at N = 8 reads 16 wrong
    assert split.count_errors(split.cycle_counts(ck, ck[::8][1:] + 1e-12), 16, 10) > 10


@pytest.mark.parametrize("ck,fb", [
    (np.arange(100) / 800e6, np.array([1e-9])),
    (np.arange(100) / 800e6, np.array([2e-9, 1e-9])),
    (np.r_[np.arange(100) / 800e6, np.nan], np.array([1e-9, 21e-9])),
])
def test_cycle_counts_rejects_garbled(ck, fb):
    with pytest.raises(MeasureError):
        split.cycle_counts(ck, fb)


def test_count_errors_needs_enough_periods():
    with pytest.raises(MeasureError):
        split.count_errors([16] * 5, 16, 10)


# --- the correction's sign -----------------------------------------------------------------

def test_correction_known_answer():
    t = np.linspace(0, 30e-9, 301)
    vctl = 0.3 + np.where(t > 10e-9, 1e-3, 0.0)
    vc1 = 0.3 + np.where(t > 10e-9, 0.5e-3 * (t - 10e-9) / 20e-9, 0.0)
    dq, dc1 = split.correction(t, vctl, vc1, 26e-12, 1e-12, 5e-9, 25e-9)
    assert dc1 == pytest.approx(0.375e-3, rel=1e-9)
    assert dq == pytest.approx(1e-12 * 1e-3 + 26e-12 * 0.375e-3, rel=1e-9)
    # the window backwards in time is refused
    with pytest.raises(MeasureError):
        split.correction(t, vctl, vc1, 26e-12, 1e-12, 25e-9, 5e-9)
    with pytest.raises(MeasureError):
        split.correction(t, vctl, vc1, 26e-12, 1e-12, 5e-9, 40e-9)
    with pytest.raises(MeasureError):
        split.correction(t, vctl, vc1, -26e-12, 1e-12, 5e-9, 25e-9)


def test_sign_errors_both_signs():
    assert split.sign_errors(35e-12, 1e-15, 40e-6) == 0
    assert split.sign_errors(-35e-12, -1e-15, -40e-6) == 0
    assert split.sign_errors(-35e-12, 1e-15, 40e-6) == 2
    assert split.sign_errors(35e-12, 1e-15, -40e-6) == 1
    assert split.sign_errors(35e-12, 0.0, 40e-6) == 1
    for bad in ((5e-12, 1e-15, 1e-6), (float("nan"), 1e-15, 1e-6), (35e-12, float("nan"), 1e-6)):
        with pytest.raises(MeasureError):
            split.sign_errors(*bad)


# --- the ring's load ------------------------------------------------------------------------

RING = """.subckt hipq_ring vdda vss vcp vcn band[4] band[3] band[2] band[1] band[0] ip in qp qn
X1 vdda vcp na vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X2 vdda vcp na vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
X3 vdda vcn nc vdda sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 m=2
X4 na na vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1
C1 vcp vss 1.5f
C2 na vcn 2e-16
.ends
"""


def test_ring_control_cap_known_answer(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(RING)
    cap = split.ring_control_cap(p)
    cox = 3.9 * 8.854e-12 / 4.23e-9
    one = cox * 0.42e-6 * 0.35e-6 + 4e-11 * 0.42e-6
    assert cap["vcp"] == pytest.approx(2 * one + 1.5e-15, rel=1e-9)
    assert cap["vcn"] == pytest.approx(2 * 2 * one + 0.2e-15, rel=1e-9)
    # about 1.2 fF a gate: a factor of 2 on Cox shows
    assert 1.1e-15 < one < 1.3e-15


def test_ring_control_cap_rejects_a_ring_without_control(tmp_path):
    p = tmp_path / "n.spice"
    p.write_text(RING.replace(" vcn nc", " vx nc"))
    with pytest.raises(BenchError):
        split.ring_control_cap(p)
    with pytest.raises(BenchError):
        split.ring_control_cap(tmp_path / "none.spice")


def test_mim_side():
    # 200 fF is the lane load's 9.85 um
    assert split.mim_side(200e-15) == pytest.approx(9.85, abs=1e-9)
    with pytest.raises(BenchError):
        split.mim_side(0.0)


# --- the core subcircuit ----------------------------------------------------------------------

def test_core_subckt_keeps_the_core_and_the_ports():
    text = split.core_subckt()
    lines = text.splitlines()
    assert lines[0].startswith(".subckt hipq_analog_core vdd_bias ")
    assert lines[0].split()[2:] == split.tloop.ANALOG_PORTS.replace(" 0 ", " vss ").split()
    names = [ln.split()[0] for ln in lines[1:-1]]
    assert names == ["xbias", "xpfd", "xcp", "xlf"]
    assert lines[-1] == ".ends hipq_analog_core"


def test_core_subckt_rejects_a_missing_block(tmp_path):
    p = tmp_path / "a.spice"
    p.write_text(".subckt hipq_analog vdd vss\nxbias a b hipq_bias\n.ends hipq_analog\n")
    with pytest.raises(BenchError):
        split.core_subckt(p)


# --- the settling run's reading -----------------------------------------------------------------

def _wave(t, rises, falls, vdd=1.8, tr=50e-12):
    pts_t, pts_v = [t[0]], [0.0]
    ev = sorted([(e, 1) for e in rises] + [(e, 0) for e in falls])
    level = 0.0
    if ev and ev[0][1] == 0:
        level = vdd
        pts_v[0] = vdd
    for e, up in ev:
        pts_t += [e - tr / 2, e + tr / 2]
        pts_v += [level, vdd if up else 0.0]
        level = vdd if up else 0.0
    pts_t.append(t[-1])
    pts_v.append(level)
    return np.interp(t, pts_t, pts_v)


C1N = ("xa.xlf.zp", "xa.xlf.zn")


def _settling(swap=False):
    t_end = 50e-9 + 1.2e-6
    t = np.arange(0, t_end + 1e-15, 20e-12)
    ref_r = 1.05e-9 + np.arange(64) * T_REF
    ref_r = ref_r[ref_r < t_end - 11e-9]
    t_close = 44.0e-9
    after = ref_r > t_close
    pe = np.full(ref_r.size, 2e-9)
    pe[after] = 1e-9 * 0.7 ** np.arange(after.sum()) - 12e-12
    fb_r = ref_r + pe
    up = ref_r + 0.1e-9
    f = 800e6
    k = np.arange(int(t_end * f) + 2)
    ring = 0.2e-9 + k / f + 3e-12 * np.sin(2 * np.pi * 50e6 * k / f)
    ring = ring[ring < t[-1]]
    w = {"time": t,
         "v(ref)": _wave(t, fb_r if swap else ref_r, (fb_r if swap else ref_r) + 10e-9),
         "v(fb)": _wave(t, ref_r if swap else fb_r, (ref_r if swap else fb_r) + 5e-9),
         "v(en)": _wave(t, [t_close], []),
         "v(xa.up)": _wave(t, up, up + 220e-12),
         "v(xa.dn)": _wave(t, up, up + 235e-12),
         "v(xa.vcp)": np.full(t.size, 1.03),
         "v(xa.vcn)": np.full(t.size, 0.77),
         "v(xa.xlf.zp)": np.full(t.size, 1.031),
         "v(xa.xlf.zn)": np.full(t.size, 0.769)}
    return w, ring


def test_measure_settling_known_answers():
    w, ring = _settling()
    r = split.measure_settling(w, ring, 1.8, 800e6, C1N)
    assert r["first_pe_s"] == pytest.approx(1e-9 - 12e-12, abs=1e-13)
    assert r["static_offset_s"] == pytest.approx(-12e-12, abs=1e-13)
    # 3 ps of phase modulation: 6 ps peak to peak, 3 ps either side of the mean
    assert r["lock_err_ps"] == pytest.approx(3.0, abs=0.1)
    assert r["up_width_s"] == pytest.approx(220e-12, abs=1e-12)
    assert r["dn_width_s"] == pytest.approx(235e-12, abs=1e-12)
    assert r["vctl_settled"] == pytest.approx(0.26)
    assert r["vctl_c1_settled"] == pytest.approx(0.262)
    assert r["end"] == pytest.approx({"xa.vcp": 1.03, "xa.vcn": 0.77,
                                      "xa.xlf.zp": 1.031, "xa.xlf.zn": 0.769})
    assert r["f_osc_end_hz"] == pytest.approx(800e6, rel=1e-5)
    w, ring = _settling(swap=True)
    assert split.measure_settling(w, ring, 1.8, 800e6, C1N)["first_pe_s"] == pytest.approx(
        -(1e-9 - 12e-12), abs=1e-13)


def test_measure_settling_rejects_missing_or_short_input():
    w, ring = _settling()
    with pytest.raises(MeasureError):
        split.measure_settling(w, ring[ring < 0.9e-6], 1.8, 800e6, C1N)
    with pytest.raises(MeasureError):
        split.measure_settling(w, ring[::-1], 1.8, 800e6, C1N)
    del w["v(xa.xlf.zn)"]
    with pytest.raises(MeasureError):
        split.measure_settling(w, ring, 1.8, 800e6, C1N)


# --- the ten cycles' reading ------------------------------------------------------------------

def _ten(offset=35e-12, drop_edge=False, dq_sign=None, t_close=81.3e-9, e_open=0.0,
         move=None, pm=4e-12, t_end=None):
    """A ten-cycle record. The ring runs at 800 MHz (1 + e_open) until just
    before the first pair and at 800 MHz (1 + e_open + move) from there,
    with `pm` of 50 MHz phase modulation from there on (the pump's); move
    defaults to 100 ppm in the offset's direction (a ring that answers),
    dq_sign, the filter's move over the first cycle, to the offset's sign.
    fb is every 16th ring rise, 150 ps late, the first `offset` after its
    ref edge, so fb - ref after k cycles is offset - k T_ref (e_open + move)."""
    if move is None:
        move = 100e-6 * np.sign(offset)
    if dq_sign is None:
        dq_sign = np.sign(offset)
    vdd = 1.8
    f = 800e6
    ref0 = t_close + T_REF - 0.3e-9
    fb0 = ref0 + offset
    t_s = min(ref0, fb0) - 0.5e-9         # the frequency's step: the pump's first pulse
    t_e = fb0 - 150e-12                   # the ring's rise that makes fb0
    fa, fb_ = f * (1 + e_open), f * (1 + e_open + move)
    if t_end is None:
        t_end = t_close + 11 * T_REF + 2e-9
    t = np.arange(0, t_end + 1e-15, 10e-12)
    k0 = 100000
    phi_s = k0 - (t_e - t_s) * fb_

    def at(phase):
        return np.where(phase >= phi_s, t_e + (phase - k0) / fb_, t_s + (phase - phi_s) / fa)
    k = np.arange(int(np.ceil(phi_s - (t_s - 0.3e-9) * fa)), int(k0 + (t_end - t_e) * fb_) + 1)
    rises, falls = at(k.astype(float)), at(k + 0.5)

    def modulated(e):
        return e + np.where(e > t_s, pm * np.sin(2 * np.pi * 50e6 * e), 0.0)
    rises, falls = modulated(rises), modulated(falls)
    ref_r = ref0 + np.arange(-int(ref0 / T_REF), 12) * T_REF
    ref_r = ref_r[(ref_r > 0) & (ref_r < t_end - 1e-9)]
    n_fb = int(np.sum(ref_r > t_close))
    fb_r = t_e + 16 * np.arange(n_fb) / fb_ + 150e-12
    if drop_edge:
        # one period of 17 ring cycles: fb slips by a ring period from the sixth
        fb_r[5:] += 1 / fb_
    fb_r = fb_r[fb_r < t_end - 1e-10]
    ramp = np.clip((t - t_s) / T_REF, 0, 1)
    keep = lambda e: e[e < t_end - 1e-10]         # noqa: E731
    w = {"time": t,
         "v(ck0)": _wave(t, keep(rises), keep(falls)),
         "v(ref)": _wave(t, ref_r, ref_r + 10e-9),
         "v(fb)": _wave(t, fb_r, fb_r + 10e-9),
         "v(en)": _wave(t, [t_close], []),
         "v(xa.vcp)": 1.03 + dq_sign * 20e-6 * ramp,
         "v(xa.vcn)": 0.77 - dq_sign * 20e-6 * ramp,
         "v(xa.xlf.zp)": 1.03 + dq_sign * 10e-6 * ramp,
         "v(xa.xlf.zn)": 0.77 - dq_sign * 10e-6 * ramp}
    for i, sup in enumerate(split.tloop.SUPPLIES):
        w[f"i(vdd_{sup})"] = np.full(t.size, -(i + 1) * 1e-4)
    return w, vdd


def _measure(w, vdd, pe_lock=-10e-12):
    return split.measure_ten(w, vdd, TABLE, C1N, 26e-12, 0.87e-12, pe_lock=pe_lock)


def test_measure_ten_known_answers():
    w, vdd = _ten()
    r = _measure(w, vdd)
    assert r["first_pe_s"] == pytest.approx(35e-12, abs=1e-13)
    assert r["offset_s"] == pytest.approx(45e-12, abs=1e-13)
    assert r["count_errors"] == 0 and len(r["counts"]) >= 10
    assert set(r["counts"]) == {16}
    assert r["sign_errors"] == 0 and r["pump_errors"] == 0 and r["ring_errors"] == 0
    # the first cycle's window is the whole 20 ns ramp
    assert r["dc1_v"] == pytest.approx(20e-6, rel=1e-6)
    assert r["dq_c"] == pytest.approx(0.87e-12 * 40e-6 + 26e-12 * 20e-6, rel=1e-6)
    # the ring: 800 MHz open, 100 ppm faster after the first pair, which
    # takes 2 ps a cycle off fb - ref: 35 - 20 ps after ten, +10 ps of lock
    assert r["f_open_hz"] == pytest.approx(800e6, rel=1e-7)
    assert r["ring_move"] == pytest.approx(100e-6, abs=0.5e-6)
    assert r["pe_end_s"] == pytest.approx(35e-12 - 10 * T_REF * 100e-6 / 1.0001 + 10e-12,
                                          abs=0.01e-12)
    # 4 ps of phase modulation at 50 MHz: 20 log10(pi 800e6 4e-12) = -39.9 dBc,
    # on the 100 ppm ramp, which the detrend takes out
    assert r["ref_spur_dbc"] == pytest.approx(-39.9, abs=0.3)
    # supplies 0.1 to 0.6 mA at 1.8 V: 2.1 mA, 3.78 mW
    assert r["power_mw"] == pytest.approx(3.78, rel=1e-6)
    assert r["power_share_mw"]["div"] == pytest.approx(1.08, rel=1e-6)
    # over whole reference cycles: the 4 ps modulation cancels
    assert r["f_ring_hz"] == pytest.approx(800.08e6, rel=1e-8)
    assert r["vctl_mean"] == pytest.approx(0.26 + 40e-6, abs=2e-6)
    assert r["fit_ferr_pct"] == pytest.approx(
        abs(_f(r["vctl_mean"]) / r["f_ring_hz"] - 1) * 100, rel=1e-6)


@pytest.mark.parametrize("t_close", [25.5e-9, split.S_TEN + 0.5e-9])
def test_measure_ten_with_the_bench_s_open_part(t_close):
    # the open window from 16 ns to the first pair, 200 ppm fast; a close
    # 0.5 ns after the pause is the earliest the bench makes
    w, vdd = _ten(t_close=t_close, e_open=200e-6)
    r = _measure(w, vdd)
    assert (r["f_open_hz"] / 800e6 - 1) == pytest.approx(200e-6, abs=1e-6)
    assert r["ring_move"] == pytest.approx(100e-6, abs=1e-6)
    assert r["count_errors"] == 0 and r["sign_errors"] == 0


@pytest.mark.parametrize("offset", [35e-12, -35e-12])
def test_measure_ten_judges_the_ring_for_either_kick(offset):
    sign = np.sign(offset)
    pe_lock = 0.0
    # a ring that answers: none
    r = _measure(*_ten(offset), pe_lock=pe_lock)
    assert (r["ring_errors"], r["sign_errors"]) == (0, 0)
    assert r["ring_move"] == pytest.approx(sign * 100e-6, abs=1e-6)
    # the wrong sign: its frequency moves away and fb - ref grows
    r = _measure(*_ten(offset, move=-sign * 100e-6), pe_lock=pe_lock)
    assert (r["ring_errors"], r["sign_errors"]) == (2, 2)
    assert abs(r["pe_end_s"]) > abs(r["offset_s"])
    # the wrong sign on a ring that runs 300 ppm off in the kick's
    # direction: fb - ref shrinks all the same, the move counts one
    r = _measure(*_ten(offset, e_open=sign * 300e-6, move=-sign * 100e-6), pe_lock=pe_lock)
    assert abs(r["pe_end_s"]) < abs(r["offset_s"])
    assert (r["ring_errors"], r["sign_errors"]) == (1, 1)
    # a ring that does not move, or moves too little, while its own offset
    # takes the phase back: one
    for move in (0.0, sign * 15e-6):
        r = _measure(*_ten(offset, e_open=sign * 150e-6, move=move), pe_lock=pe_lock)
        assert abs(r["pe_end_s"]) < abs(r["offset_s"])
        assert (r["ring_errors"], r["sign_errors"]) == (1, 1), move
    # a ring that does not move at all: its phase stays too, two
    r = _measure(*_ten(offset, move=0.0), pe_lock=pe_lock)
    assert (r["ring_errors"], r["sign_errors"]) == (2, 2)


def test_ring_sign_errors_known_answers():
    f = 800e6
    assert split.ring_sign_errors(35e-12, f, f * 1.0001, 20e-12) == (0, pytest.approx(1e-4))
    assert split.ring_sign_errors(-35e-12, f, f * 0.9999, -20e-12)[0] == 0
    # the move against the kick's direction, both orders of the windows
    assert split.ring_sign_errors(35e-12, f * 1.0001, f, 20e-12)[0] == 1
    assert split.ring_sign_errors(-35e-12, f, f * 1.0001, 20e-12)[0] == 1
    # the least move: 20 ppm
    assert split.ring_sign_errors(35e-12, f, f * (1 + 19e-6), 20e-12)[0] == 1
    assert split.ring_sign_errors(35e-12, f, f * (1 + 21e-6), 20e-12)[0] == 0
    # fb - ref after the cycles not 5 ps closer to the lock than the kick,
    # of either sign
    assert split.ring_sign_errors(35e-12, f, f * 1.0001, -35e-12)[0] == 1
    assert split.ring_sign_errors(35e-12, f, f * 1.0001, 31e-12)[0] == 1
    assert split.ring_sign_errors(35e-12, f, f * 1.0001, 29e-12)[0] == 0
    assert split.ring_sign_errors(-35e-12, f, f * 0.9999, 36e-12)[0] == 1
    assert split.ring_sign_errors(-35e-12, f, f * 0.9999, -31e-12)[0] == 1
    assert split.ring_sign_errors(-35e-12, f, f * 0.9999, 29e-12)[0] == 0
    for bad in ((5e-12, f, f, 0.0), (35e-12, 0.0, f, 0.0), (35e-12, f, float("nan"), 0.0),
                (35e-12, f, f, float("nan")), (float("nan"), f, f, 0.0)):
        with pytest.raises(MeasureError):
            split.ring_sign_errors(*bad)


def test_span_frequency_cancels_the_pump_s_pattern():
    # a sawtooth of 3 ps a reference cycle on 800.08 MHz: the span reads
    # the mean frequency, a least-squares slope over the same edges does not
    f = 800.08e6
    k = np.arange(200)
    e = 1e-9 + k / f + 3e-12 * ((k % 16) / 16)
    assert split.span_frequency(e, 1e-9, 48, 16) == pytest.approx(f, rel=1e-9)
    lsq = split.ms.edge_frequency(e[:64], e[0], e[63])
    assert abs(lsq / f - 1) > 5e-6
    with pytest.raises(MeasureError):
        split.span_frequency(e[:60], 1e-9, 48, 16)
    with pytest.raises(MeasureError):
        split.span_frequency(np.delete(e, 30), 1e-9, 48, 16)
    with pytest.raises(MeasureError):
        split.span_frequency(e, 1e-9, 0, 16)


def test_measure_ten_catches_a_wrong_count_and_a_wrong_sign():
    w, vdd = _ten(drop_edge=True)
    r = _measure(w, vdd)
    assert r["count_errors"] == 1
    w, vdd = _ten(dq_sign=-1.0)
    r = _measure(w, vdd)
    assert (r["pump_errors"], r["sign_errors"]) == (2, 2)
    # fb early against the lock wants the control to fall: the rising one is wrong
    w, vdd = _ten(offset=-35e-12, dq_sign=1.0)
    r = _measure(w, vdd, pe_lock=0.0)
    assert (r["pump_errors"], r["ring_errors"], r["sign_errors"]) == (2, 0, 2)


def test_measure_ten_rejects_missing_or_short_input():
    w, vdd = _ten()
    with pytest.raises(MeasureError):
        _measure(w, vdd, pe_lock=30e-12)
    short = {k: v[w["time"] < 250e-9] for k, v in w.items()}
    with pytest.raises(MeasureError):
        _measure(short, vdd, pe_lock=0.0)
    # the record stops before the tenth pair
    cut, vdd = _ten(t_end=81.3e-9 + 10.5 * T_REF)
    with pytest.raises(MeasureError):
        _measure(cut, vdd)
    # no ring edges in the last cycles
    dead = dict(w)
    dead["v(ck0)"] = np.where(w["time"] > 230e-9, 0.0, w["v(ck0)"])
    with pytest.raises(MeasureError):
        _measure(dead, vdd)
    del w["i(vdd_cp)"]
    with pytest.raises(MeasureError):
        _measure(w, vdd)


# --- the open start -----------------------------------------------------------------------

def _open(offset_ppm, t_end=split.S_TEN, preset=0.2577, relax=-2e-3, f_scale=1.0,
          pattern=0.0):
    """An open record: vctl relaxes from preset + relax to the preset with
    26 ns (the C2 node after the ring's start), and the ring follows it at
    the table's slope, offset_ppm from 800 MHz at the preset; `pattern` s
    of phase pattern repeating every 16 ring cycles (the divider's)."""
    t = np.arange(0, t_end + 1e-15, 5e-12)
    vctl = preset + relax * np.exp(-t / 26e-9)
    kvco = (812.2e6 - 778.0e6) / 0.4
    f = f_scale * (800e6 * (1 + 1e-6 * offset_ppm) + kvco * (vctl - preset))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    phase = phase + pattern * 800e6 * np.sin(2 * np.pi * phase / 16)
    # rising through vdd/2 at each whole cycle
    ck = 0.9 + 0.9 * np.sin(2 * np.pi * phase)
    return {"time": t, "v(ck0)": ck, "v(xa.vcp)": 0.9 + vctl / 2, "v(xa.vcn)": 0.9 - vctl / 2}


def _relax_mean(t0, t1, relax=-2e-3):
    return relax * 26e-9 * (np.exp(-t0 / 26e-9) - np.exp(-t1 / 26e-9)) / (t1 - t0)


@pytest.mark.parametrize("offset_ppm", [250.0, -300.0])
@pytest.mark.parametrize("pattern", [0.0, 2e-12])
def test_measure_open_known_answer(offset_ppm, pattern):
    w = _open(offset_ppm, pattern=pattern)
    r = split.measure_open(w, 1.8, TABLE, 0.2577, 800e6)
    # the control over the window, 16 to 45 ns: 2 mV below the preset
    # relaxing with 26 ns, its mean -0.73 mV, and the ring with it
    relax = _relax_mean(16e-9, 45e-9)
    assert r["vctl_open"] == pytest.approx(0.2577 + relax, abs=0.05e-3)
    assert r["kvco_hz_v"] == pytest.approx(85.5e6, rel=1e-9)
    # (the span's weight against the time average's: 1.1 kHz)
    f_open = 800e6 * (1 + 1e-6 * offset_ppm) + 85.5e6 * (r["vctl_open"] - 0.2577)
    assert r["f_open_hz"] == pytest.approx(f_open, abs=1.5e3)
    assert r["offset_ppm"] == pytest.approx((f_open / 800e6 - 1) * 1e6, abs=1.5)
    # the correction takes the open ring to 800 MHz: at +250 ppm and a
    # control 0.73 mV low, -2.339 + 0.73 mV
    assert r["dv"] == pytest.approx((800e6 - r["f_open_hz"]) / 85.5e6, rel=1e-9)
    assert r["dv"] == pytest.approx(-offset_ppm * 800 / 85.5e6 - relax, abs=0.03e-3)
    if pattern:
        # the divider's pattern cancels; a least-squares slope over the
        # same edges reads it
        plain = split.measure_open(_open(offset_ppm), 1.8, TABLE, 0.2577, 800e6)
        assert r["f_open_hz"] == pytest.approx(plain["f_open_hz"], abs=20)
        ck = split.ms.crossings(w["time"], w["v(ck0)"], 0.9, "rise")
        lsq = split.ms.edge_frequency(ck, 16e-9, 45e-9)
        assert abs(lsq - r["f_open_hz"]) > 1e3


def test_measure_open_rejects_missing_short_or_far_records():
    w = _open(250.0)
    with pytest.raises(MeasureError):
        split.measure_open({k: v for k, v in w.items() if k != "v(xa.vcn)"}, 1.8, TABLE,
                           0.2577, 800e6)
    # 15 open cycles from 16 ns: fewer than a fb period and 4
    with pytest.raises(MeasureError):
        split.measure_open(_open(250.0, t_end=35e-9), 1.8, TABLE, 0.2577, 800e6)
    with pytest.raises(MeasureError):
        split.measure_open(_open(250.0, f_scale=1.02), 1.8, TABLE, 0.2577, 800e6)
    # a control outside the band's table: no Kvco
    with pytest.raises(MeasureError):
        split.measure_open(_open(250.0, preset=0.95), 1.8, TABLE, 0.95, 800e6)


def test_corrected_preset_moves_the_difference_only():
    end = {"xa.vcp": 1.03, "xa.vcn": 0.77, "xa.xlf.zp": 1.031, "xa.xlf.zn": 0.769}
    out = split.corrected_preset(end, C1N, -2e-3)
    assert out["xa.vcp"] - out["xa.vcn"] == pytest.approx(0.26 - 2e-3)
    assert out["xa.xlf.zp"] - out["xa.xlf.zn"] == pytest.approx(0.262 - 2e-3)
    assert out["xa.vcp"] + out["xa.vcn"] == pytest.approx(1.8)
    assert out["xa.xlf.zp"] + out["xa.xlf.zn"] == pytest.approx(1.8)
    assert end["xa.vcp"] == 1.03
    with pytest.raises(BenchError):
        split.corrected_preset({"xa.vcp": 1.0}, C1N, 1e-3)
    with pytest.raises(BenchError):
        split.corrected_preset(end, C1N, float("nan"))


# --- calibration's choice from the fewest ring points (benches/pll.py) -------------------

def _pll():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "benches" / "pll.py"
    spec = importlib.util.spec_from_file_location("pll_bench", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


class FakeTable:
    """A RingTable whose points come from a formula, counting its batches."""

    STEP, KVCO = ft.RingTable.STEP, ft.RingTable.KVCO
    estimate = ft.RingTable.estimate

    def __init__(self, f16):
        self.f, self.batches, self.guess16 = {}, 0, 600e6
        self.real = lambda b, v: f16 * 1.049 ** (b - 16) * (1 + 0.1 * v)

    def measure(self, keys):
        keys = [k for k in keys if k not in self.f]
        if keys:
            self.batches += 1
            self.f.update({k: self.real(*k) for k in keys})

    def get(self, band, vctl):
        if (band, vctl) not in self.f:
            raise KeyError((band, vctl))
        return self.f[(band, vctl)]

    def at(self, band, vctl):
        if (band, vctl) in self.f:
            return self.f[(band, vctl)]
        pts = [(v, self.get(band, v)) for v in ft.WINDOW]
        return split.lg.freq_at(pts, vctl, extrapolate=True)


@pytest.mark.parametrize("f16", [467.35e6, 768.13e6 / 1.049 ** 15, 673.94e6, 790.0e6 / 1.049 ** 4])
def test_calibrated_band_matches_the_whole_table(f16):
    pll = _pll()
    t = FakeTable(f16)
    chosen, can_fail = pll.calibrated_band(t, 0.797)
    real = t.real
    want = split.lg.calibration_choices(lambda b: real(b, 0.0),
                                        lambda b: (real(b, -0.797), real(b, 0.797)), 16)
    assert (chosen, can_fail) == want[:2]
    assert chosen and t.batches <= 5
    for b in chosen:
        assert all((b, v) in t.f for v in ft.WINDOW)


def test_kick_from_the_environment(monkeypatch):
    pll = _pll()
    monkeypatch.delenv("HIPQ_KICK_PS", raising=False)
    assert pll.kick() == split.OFFSET == 35e-12
    for text, value in (("-35", -35e-12), ("+50", 50e-12), ("20", 20e-12)):
        monkeypatch.setenv("HIPQ_KICK_PS", text)
        assert pll.kick() == pytest.approx(value)
    for text in ("", "35ps", "nan", "5", "-300", "inf"):
        monkeypatch.setenv("HIPQ_KICK_PS", text)
        with pytest.raises(BenchError):
            pll.kick()
