"""Phase-noise arithmetic of HIPQ's jitter estimate.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so random jitter here is an estimate built from three simulated
pieces:

- the ring's impulse sensitivity h(x) = dphi/dq (rad per coulomb) at a node,
  against the oscillator's phase x, read from small charge kicks in a
  transient (Hajimiri and Lee's impulse sensitivity function, Gamma(x) =
  h(x) q_max);
- each device's noise current at the cycle's bias points, from .noise with
  the ring's nodes held by sources (white and flicker parts apart);
- the loop's transfer, from the measured Kvco and pump current and the
  filter.

The phase of a free-running oscillator follows dphi/dt = sum over sources
of h(x(t)) i(t). A white source i with one-sided density S modulated over
the cycle by alpha(x) gives a white phase rate of density mean(h^2 alpha^2) S,
so S_phi(f) = mean(h^2 alpha^2) S / (2 pi f)^2 (Gamma_rms in Hajimiri's
terms). A flicker source is slow against the cycle, so only the cycle's mean
of h alpha reaches the phase: S_phi(f) = mean(h alpha)^2 S(f) / (2 pi f)^2
(Gamma_dc, flicker upconversion). The single-sideband phase noise is
L(f) = S_phi(f) / 2, and the rms jitter over [f1, f2] at carrier f0 is
sqrt(integral of S_phi) / (2 pi f0).

A device's channel noise leaves one terminal and enters the other, so the
device's noise reaches every held ring node at once, with known signs: the
sum over nodes is coherent for that device and incoherent between devices.

Units are SI: hertz, seconds, amperes, coulombs, radians; densities are
one-sided. Every function raises JitterError rather than return a number from
data it cannot trust.
"""

from __future__ import annotations

import math
import os

import numpy as np

from hipq import loopgain as lg

K_BOLTZMANN = 1.380649e-23

# the band check of hipq_seq: W_LAST, CHK_LO, CHK_HI, and the end codes


class JitterError(ValueError):
    """An input that cannot give a trustworthy figure."""


# ---------------------------------------------------------------------------
# ngspice ASCII rawfiles (`set filetype=ascii`, `write FILE`)


def read_raw(path) -> dict[str, np.ndarray]:
    """Read one plot of an ngspice ASCII rawfile: {vector name: array}.

    Real plots give float arrays, complex plots (`Flags: complex`) complex
    ones. Raises JitterError on a missing file, a header without variables
    or points, a short or garbled value block, or a NaN.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii", errors="strict") as fh:
            lines = fh.read().splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise JitterError(f"{path}: cannot read: {exc}") from exc
    nvar = npts = None
    is_complex = False
    i = 0
    while i < len(lines) and not lines[i].startswith("Variables:"):
        key, _, val = lines[i].partition(":")
        try:
            if key == "No. Variables":
                nvar = int(val)
            elif key == "No. Points":
                npts = int(val)
        except ValueError as exc:
            raise JitterError(f"{path}:{i + 1}: bad header line") from exc
        if key == "Flags":
            is_complex = "complex" in val
        i += 1
    if nvar is None or npts is None or i >= len(lines):
        raise JitterError(f"{path}: not an ngspice ASCII rawfile")
    if nvar < 2 or npts < 1:
        raise JitterError(f"{path}: {nvar} variables, {npts} points")
    try:
        names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
    except IndexError as exc:
        raise JitterError(f"{path}: variable list cut short") from exc
    i += 1 + nvar
    if i >= len(lines) or not lines[i].startswith("Values:"):
        raise JitterError(f"{path}: no Values section")
    tokens = []
    for lineno in range(i + 1, len(lines)):
        fields = lines[lineno].split()
        if not fields:
            continue
        if len(fields) == 2 and len(tokens) % nvar == 0:
            fields = fields[1:]          # the point's index
        if len(fields) != 1:
            raise JitterError(f"{path}:{lineno + 1}: garbled value line")
        tokens.append(fields[0])
    if len(tokens) != nvar * npts:
        raise JitterError(
            f"{path}: {len(tokens)} values, expected {nvar} x {npts}")
    try:
        if is_complex:
            vals = [complex(*map(float, t.split(","))) for t in tokens]
        else:
            vals = [float(t) for t in tokens]
    except (ValueError, TypeError) as exc:
        raise JitterError(f"{path}: a value is not a number: {exc}") from exc
    a = np.array(vals).reshape(npts, nvar)
    if not np.all(np.isfinite(a)):
        raise JitterError(f"{path}: NaN or infinity in the values")
    return {n: a[:, k].copy() for k, n in enumerate(names)}


def noise_contributions(raw: dict) -> dict[str, tuple[np.ndarray, np.ndarray]]:
    """Each noise generator's (white, flicker) power density at the output.

    `raw` is a noise1 plot of .noise with pts_per_summary = 1: the total
    `onoise_spectrum` and one density per device (`onoise.m.X...` for
    transistors, `onoise_r.X...` for resistors), with its parts beside it
    (`.1overf` or `_1overf` for flicker). Returns {device: (white, flicker)}
    in output units squared per hertz; white is the device's total less its
    flicker. The devices' powers must add up to the total within 1 %.
    """
    if "onoise_spectrum" not in raw or "frequency" not in raw:
        raise JitterError("not a noise spectral density plot")
    total = raw["onoise_spectrum"] ** 2
    names = [k for k in raw if k.startswith("onoise") and k != "onoise_spectrum"]
    nameset = set(names)
    devices = [k for k in names
               if f"{k}.1overf" in nameset or f"{k}_1overf" in nameset
               or f"{k}.id" in nameset or f"{k}_thermal" in nameset]
    if not devices:
        raise JitterError("no per-device noise (pts_per_summary not set?)")
    out = {}
    acc = np.zeros_like(total)
    for k in devices:
        tot = raw[k] ** 2
        fl = raw.get(f"{k}.1overf", raw.get(f"{k}_1overf"))
        fl = np.zeros_like(tot) if fl is None else fl ** 2
        white = tot - fl
        if np.any(white < -1e-6 * tot - 1e-60):
            raise JitterError(f"{k}: flicker part exceeds its total")
        name = k[len("onoise"):].lstrip("._")
        out[name] = (np.clip(white, 0.0, None), fl)
        acc += tot
    if np.any(abs(acc - total) > 0.01 * total + 1e-60):
        raise JitterError("device noise does not add up to the total")
    return out


def instance_under(device: str, parent: str) -> str:
    """The instance directly under `parent` that holds a noise generator:
    'm.xring.xmip1p.msky130_fd_pr__pfet_01v8' under 'xring' is 'xmip1p'."""
    parts = device.lower().split(".")
    try:
        return parts[parts.index(parent.lower()) + 1]
    except (ValueError, IndexError):
        raise JitterError(f"{device} is not inside {parent}") from None


# ---------------------------------------------------------------------------
# Impulse sensitivity from charge kicks


def pair_edges(ref, kicked, period):
    """The same crossings in a kick-free run and a kicked run of one deck,
    paired by count: (t_ref, t_kicked). The runs must keep the same count
    of crossings and no pair may lie a quarter period apart."""
    ref = np.sort(np.asarray(ref, float))
    kicked = np.sort(np.asarray(kicked, float))
    n = min(len(ref), len(kicked))
    if n < 4 or abs(len(ref) - len(kicked)) > 1:
        raise JitterError(f"{len(ref)} crossings against {len(kicked)}")
    ref, kicked = ref[:n], kicked[:n]
    if np.any(abs(kicked - ref) > period / 4):
        raise JitterError("a kick moved an edge by a quarter period: kicks "
                          "too large, or a crossing missed")
    return ref, kicked


def kick_response(ref_edges, kick_edges, kicks, period, settle, ref="n1p_rise"):
    """Phase shift of each charge kick, from twin runs.

    ref_edges, kick_edges: {edge type: crossing times} of a kick-free run
    and of the same deck with kicks at the times `kicks` (rising). Each
    crossing's delay d = t_kicked - t_ref is a step function of time; the
    step across kick j, read on the crossings between `settle` cycles after
    a kick and the next kick, is the kick's effect. (The twin run takes out
    the free-running ring's own slow drift.)
    Returns (x, dphi, spread): x the kick's phase (rad) after the reference
    edge `ref` of the kicked run, dphi the phase shift (rad, an earlier edge
    is an advance), spread the rms of the delays about their segment's mean
    (s), which shows whether the ring had settled.
    """
    kicks = np.asarray(kicks, float)
    if len(kicks) < 1 or np.any(np.diff(kicks) <= 0):
        raise JitterError("kick times must rise")
    if ref not in ref_edges or ref not in kick_edges:
        raise JitterError(f"reference edge {ref} missing")
    if set(ref_edges) != set(kick_edges):
        raise JitterError("the twin runs have different edge types")
    lo = np.concatenate([[-np.inf], kicks + settle * period])
    hi = np.concatenate([kicks - 0.05 * period, [np.inf]])
    per_seg = [[] for _ in lo]
    for name in ref_edges:
        tr, tk = pair_edges(ref_edges[name], kick_edges[name], period)
        for a, b in zip(tr, tk):
            seg = np.nonzero((a > lo) & (a < hi))[0]
            if len(seg) == 1:
                per_seg[seg[0]].append(b - a)
    if any(len(d) < 2 for d in per_seg):
        raise JitterError("a segment between kicks has fewer than two edges")
    mean = np.array([np.mean(d) for d in per_seg])
    spread = float(np.sqrt(np.mean(np.concatenate(
        [np.asarray(d) - m for d, m in zip(per_seg, mean)]) ** 2)))
    tr, _ = pair_edges(ref_edges[ref], kick_edges[ref], period)
    x, dphi = [], []
    for j, tk in enumerate(kicks):
        i = int(np.searchsorted(tr, tk - mean[j])) - 1
        if i < 0 or i + 1 >= len(tr):
            raise JitterError(f"kick {j} lies outside the run's edges")
        per = tr[i + 1] - tr[i]
        x.append(2 * np.pi * (tk - mean[j] - tr[i]) / per)
        dphi.append(-2 * np.pi * (mean[j + 1] - mean[j]) / per)
    return np.array(x), np.array(dphi), spread


def phase_lag(edges, node_ref, node, period):
    """How far (rad, 0..2 pi) `node`'s crossings lag `node_ref`'s."""
    a = np.asarray(edges[node_ref], float)
    b = np.asarray(edges[node], float)
    if len(a) < 2 or len(b) < 2:
        raise JitterError("too few crossings for a phase lag")
    d = np.array([bb - a[np.searchsorted(a, bb, side='right') - 1]
                  for bb in b if bb >= a[0]])
    x = 2 * np.pi * d / period
    # circular mean, so that lags near 0 and 2 pi average right
    return float(np.mod(np.angle(np.mean(np.exp(1j * x))), 2 * np.pi))


def fourier_fit(x, y, nharm: int) -> np.ndarray:
    """Least-squares Fourier series [c0, a1, b1, ..., an, bn] of y(x)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 2 * nharm + 2:
        raise JitterError(f"{len(x)} samples cannot fit {nharm} harmonics")
    cols = [np.ones_like(x)]
    for k in range(1, nharm + 1):
        cols += [np.cos(k * x), np.sin(k * x)]
    c, *_ = np.linalg.lstsq(np.array(cols).T, y, rcond=None)
    return c


def fourier_eval(c, x) -> np.ndarray:
    x = np.asarray(x, float)
    y = np.full_like(x, c[0])
    for k in range(1, (len(c) - 1) // 2 + 1):
        y += c[2 * k - 1] * np.cos(k * x) + c[2 * k] * np.sin(k * x)
    return y


def isf_dc_rms(c) -> tuple[float, float]:
    """Mean and rms over the cycle of a Fourier series."""
    ac = np.asarray(c[1:], float)
    return float(c[0]), float(math.sqrt(c[0] ** 2 + np.sum(ac ** 2) / 2))


# ---------------------------------------------------------------------------
# The ring's phase noise


def ring_phase_psd(f, x_bias, isf, contrib, signs):
    """The ring's phase noise S_phi(f) (rad^2/Hz, one-sided), per device.

    f: offsets (Hz); x_bias: the bias points' phases (rad), evenly spread
    over one cycle; isf: {node: callable h(x) in rad/C};
    contrib: {device: {node: (white[j, f], flicker[j, f])}} in A^2/Hz at
    bias point j; signs: {device: {node: +1 or -1}}, the sign with which the
    device's channel current enters each node.
    Returns {device: (white part, flicker part)}, each an array over f.
    """
    f = np.asarray(f, float)
    x_bias = np.asarray(x_bias, float)
    w2 = (2 * np.pi * f) ** 2
    out = {}
    for dev, per_node in contrib.items():
        gw = np.zeros((len(x_bias), len(f)))
        gf = np.zeros((len(x_bias), len(f)))
        for node, (white, flick) in per_node.items():
            if node not in isf:
                raise JitterError(f"no impulse sensitivity for node {node}")
            white, flick = np.asarray(white, float), np.asarray(flick, float)
            if white.shape != gw.shape or flick.shape != gw.shape:
                raise JitterError(f"{dev} at {node}: shape {white.shape}")
            h = isf[node](x_bias)[:, None] * signs[dev][node]
            gw += h * np.sqrt(white)
            gf += h * np.sqrt(flick)
        out[dev] = (np.mean(gw ** 2, axis=0) / w2,
                    np.mean(gf, axis=0) ** 2 / w2)
    return out


def node_phase_psd(f, x_bias, h, white, flick):
    """Hajimiri's single-node form: a node's own noise current (A^2/Hz at
    each bias point) through its own sensitivity, S_phi(f) = [mean(h^2 S_w)
    + mean(h sqrt(S_f))^2] / (2 pi f)^2. Used for each node's share."""
    hx = np.asarray(h(np.asarray(x_bias, float)))[:, None]
    w2 = (2 * np.pi * np.asarray(f, float)) ** 2
    return (np.mean(hx ** 2 * white, axis=0)
            + np.mean(hx * np.sqrt(flick), axis=0) ** 2) / w2


# ---------------------------------------------------------------------------
# The loop


def filter_z(f, r, c1, c2):
    """One side's filter: R in series with C1, C2 beside them (ohm)."""
    s = 2j * np.pi * np.asarray(f, float)
    return 1.0 / (s * c2 + 1.0 / (r + 1.0 / (s * c1)))


def open_loop(f, icp, kvco, n, z):
    """G(f) = 2 Icp Z Kvco / (N s): each side's pump current drives its
    own filter, vctl = vcp - vcn moves by 2 Icp Z per cycle of phase error,
    Kvco in Hz/V."""
    s = 2j * np.pi * np.asarray(f, float)
    return 2.0 * icp * z * kvco / (n * s)


def vco_transfer(g):
    """|phi_out / phi_vco|^2 = |1 / (1 + G)|^2: the loop high-passes the
    oscillator's own noise."""
    return np.abs(1.0 / (1.0 + g)) ** 2


def vctl_transfer(f, kvco, g):
    """|phi_out / v_ctl|^2 = |2 pi Kvco / s|^2 / |1 + G|^2 (rad^2 per V^2):
    control noise is low-passed (in-band it is the pump's current noise
    times N 2 pi / (2 Icp) at the output)."""
    s = 2j * np.pi * np.asarray(f, float)
    return np.abs(2 * np.pi * kvco / s) ** 2 * vco_transfer(g)


def nyquist_vnoise(z, temp_c):
    """Thermal noise of a passive network at its port: 4 k T Re(Z) (V^2/Hz)."""
    t = temp_c + 273.15
    re = np.real(np.asarray(z))
    if np.any(re < 0):
        raise JitterError("negative resistance in a passive network")
    return 4 * K_BOLTZMANN * t * re


def pump_average(on, off, duty):
    """The pump's noise averaged over the reference cycle: the both-on state
    (the PFD's reset pulse) for `duty` of it, the idle state otherwise."""
    if not 0 <= duty <= 1:
        raise JitterError(f"duty {duty} outside 0..1")
    return duty * np.asarray(on) + (1 - duty) * np.asarray(off)


# ---------------------------------------------------------------------------
# Calibration as the logic runs it


def worst_estimate(estimates):
    """The worst of several estimates {code: (rj_s, l1m_dbc)}: the largest
    rj and the highest L(1 MHz), each with its code."""
    if not estimates:
        raise JitterError("no estimate to pick from")
    for code, (rj, l1m) in estimates.items():
        if not (np.isfinite(rj) and rj > 0 and np.isfinite(l1m)):
            raise JitterError(f"band {code}: rj {rj}, L(1 MHz) {l1m}")
    rj_code = max(estimates, key=lambda k: estimates[k][0])
    l_code = max(estimates, key=lambda k: estimates[k][1])
    return (estimates[rj_code][0], rj_code), (estimates[l_code][1], l_code)


# ---------------------------------------------------------------------------
# Integration


def ssb_dbc(s_phi):
    """Single-sideband phase noise L(f) = S_phi / 2 in dBc/Hz."""
    s_phi = np.asarray(s_phi, float)
    if np.any(s_phi <= 0):
        raise JitterError("phase noise must be positive to take its log")
    return 10 * np.log10(s_phi / 2)


def rms_jitter(f, s_phi, f0, f_lo, f_hi, points=4000):
    """rms jitter (s) of carrier f0 from S_phi (rad^2/Hz, one-sided) over
    [f_lo, f_hi]: sqrt(integral S_phi df) / (2 pi f0). S_phi is taken
    straight between samples on log-log axes; the band must lie inside f."""
    f = np.asarray(f, float)
    s_phi = np.asarray(s_phi, float)
    if f.shape != s_phi.shape or len(f) < 2 or np.any(np.diff(f) <= 0):
        raise JitterError("offsets must rise, one density each")
    if f_lo < f[0] * (1 - 1e-9) or f_hi > f[-1] * (1 + 1e-9) or f_lo >= f_hi:
        raise JitterError(f"band {f_lo:g}..{f_hi:g} Hz outside {f[0]:g}..{f[-1]:g}")
    if np.any(s_phi <= 0) or not np.all(np.isfinite(s_phi)):
        raise JitterError("phase noise must be positive and finite")
    ff = np.geomspace(f_lo, f_hi, points)
    ss = np.exp(np.interp(np.log(ff), np.log(f), np.log(s_phi)))
    var = np.trapezoid(ss, ff) if hasattr(np, "trapezoid") else np.trapz(ss, ff)
    return math.sqrt(var) / (2 * math.pi * f0)


def channel_signs(drain: str, source: str, held) -> dict[str, int]:
    """The sign with which a device's channel current (drain to source
    inside the device) enters each held node: it leaves the drain and
    enters the source; a node reached through the free side gets the
    opposite sign of the held terminal (all nodes alike when neither
    terminal is held: only the sign's consistency matters)."""
    held = list(held)
    d_in, s_in = drain in held, source in held
    if d_in and s_in:
        return {n: (-1 if n == drain else 1 if n == source else 0) for n in held}
    if d_in:
        return {n: (-1 if n == drain else 1) for n in held}
    if s_in:
        return {n: (1 if n == source else -1) for n in held}
    return {n: 1 for n in held}
