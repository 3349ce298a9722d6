# hipq_cp and hipq_lf: charge pump with CMFB, and loop filter

Ports, in order:
`hipq_cp vdda vss up upb dn dnb en pre[1:0] trim[2:0] ib_cp ib_cmfb vcp vcn zp zn`,
`hipq_lf vcp vcn zp zn vss`. zp and zn are C1's nodes, which the pump's
preset ties drive.

## hipq_lf

Each side: R in series with C1 from the output to vss, and C2 from the output
to vss, with the values of the loop-values table in the integration notes.

| part | device | value |
|---|---|---|
| R | res_xhigh_po_0p69, L 9.357 um | 29.5 kOhm at tt; the pump's reference resistor is the same model and width |
| C1 | cap_mim_m3_1, 13 units of 31.47 x 31.47 um, bottom plate to vss | 26.0 pF (the model gives 2 fF/um2 on (W + 0.15)(L + 0.15)) |
| C2 | cap_mim_m3_1, 20.71 x 20.71 um | 0.87 pF |
| wire | none here | vcp, vcn, zp and zn are nets between blocks: their 20 fF estimates sit once, in the driving cell (hipq_cp) |

`benches/blocks/lf_ac.sp`, a design deck (`signoff sim CONFIG lf_ac --corner
C`), reads the admittance at vcp with both ports at vdda/2: C1 + C2 from its
imaginary part at 1 kHz, R and C2 at 1 GHz, zp and zn left open. Schematic,
this revision (runs of 2026-12-21; the crossings are in "Corner crossings"
below):

| corner | R (lf_r_kohm) | C1 + C2 (lf_ctot_pf) | C2 (lf_c2_pf) |
|---|---|---|---|
| tt, 25 C | 29.50 kOhm | 26.866 pF | 0.871 pF |
| ss_hot: ss, 125 C, high R and C | 33.89 kOhm | 30.138 pF | 0.980 pF |
| ff_cold: ff, -40 C, low R and C | 25.08 kOhm | 23.765 pF | 0.768 pF |

The 3 fF estimate that sat on each C1 node when it was an inner net is gone
(C1 + C2 read 3 fF less than before); as a net between blocks it carries
20 fF in hipq_cp.

The kit moves R and C together, so the filter's zero (R C1) moves by +29% at
ss_hot and -25% at ff_cold; the pump's current follows 1/R, so the loop gain
(I x R) does not. MIM area: 2 x 13,900 um2 (0.028 mm2).

## hipq_cp

### Topology

- **Bias inputs.** ib_cp and ib_cmfb (10 uA each from hipq_bias) enter
  diode-connected nfets of four 1/2 um units; mirrors of ib_cp give the
  reference amplifier's tail (5 uA) and the dump buffer's tail (10 uA); one
  unit of ib_cmfb (2.5 uA) feeds the CMFB's L = 20 pfet bias diode.
- **V/R reference.** A 2 x 0.5 MOhm poly divider makes vdda/2; a five-device
  amplifier (lvt nfet pair, lvt pfet mirror) drives the gate of 16 pfet units
  so that vdda/2 sits across Rref = 157.5 kOhm of the filter's own resistor
  model: Iref = vdda / (2 Rref) = 5.71 uA at 1.8 V. 2 pF on the gate is the
  loop's dominant pole; a minimum nfet clamp on vfb, off in use, leaves the
  loop one operating point (failure note "cp: the V/R reference found a false operating point at ss_hot").
- **Trim.** Legs of the same pfet unit (Iref/16 each) sum into the sink bias
  diode: 14 units always, and 3, 6 and 12 units through nfet switches on
  trim[0], trim[1], trim[2]. The diode carries I/4 = (14 + 3 trim) Iref/16;
  the pump's sinks are four of it, so I = (14 + 3 trim) vdda / (8 Rref), that
  is 20 uA + trim x 30/7 uA at 1.8 V. A 1:1 nfet copy feeds the source bias
  diode, and the pump's sources are four of that.
- **Pump.** Each side has one pfet source (lvt, 4 x 20/4 um, four fingers) and
  one nfet sink (4 x 6/4 um, four fingers) that never turn off; L = 4 (was
  2, W doubled for the same overdrive) raises their output resistance at the
  window's edges and, with four times the area, halves the random part of
  the up/dn mismatch (0.87 % sigma at L = 2, 0.40 % now: cp_mm below).
  Minimum-length switches steer each into its output or into a common dump
  node: up sends side p's source into vcp and side n's sink out of vcn, dn
  the reverse. The dump always receives a matched source and sink (idle: all
  four; up or dn alone: the other pair), so it carries only their mismatch; a
  follower (lvt nfet pair, 10 uA) holds it at vdda/2, with 0.5 pF beside it.
  Up and dn use the same four devices in mirror image, so their differential
  currents match whatever the source-to-sink ratio; what remains is each
  device's output resistance at the window's edges.
- **Switch drive.** NAND(up, en) and NOR(upb, enb) drive the up path's
  switches, NAND(dn, en) and NOR(dnb, enb) the dn path's: one gate delay from
  either input. en low steers all four currents into the dump.
- **CMFB, sensed at gates.** No resistive path touches vcp or vcn. Each
  output drives the gates of one lvt inverter (nfet 0.42/10 um, pfet
  1.2/10 um) whose output is the node xs; with kn = kp an inverter's nfet
  current less its pfet current is linear in its input, so the two inverters
  together read vcp + vcn however vctl is split. A self-biased inverter of
  half a unit (L = 20) loads xs (gain about 3 from the common mode to xs). A
  replica, two units with their gates on vdda/2 (vrf) and the same load,
  makes ys: xs = ys exactly when (vcp + vcn)/2 = vdda/2. A pfet-lvt pair
  (8/2 um) compares xs and ys on a 2.5 uA tail; its xs side feeds a
  6-unit nfet diode (vcne) whose one-unit copies are the controlled sinks on
  vcp and vcn (0.21 uA at balance, 0 to 0.42 uA). The fixed sources on vcp
  and vcn are single units of the L = 20 pfet that also makes the tail
  (12 units) and the bias diode (12 units, fed by one ib_cmfb unit): sources,
  sinks and tail are ratios of one reference. The standing 0.21 uA is small
  so that the output devices' finite output resistance leaks under 5 nA at
  the window's edge (failure note "cp: the CMFB's own output devices leaked
  30 nA across vctl at ss_hot"). In hold (en low) one pfet pulls vbpc to
  vdda (sources and tail off) and one nfet pulls vcne to vss (sinks off).
- **Presets.** A ladder of four poly resistors (2.22, 1.78, 1.78,
  2.22 kOhm, one 2.85 um wide device each), powered by a pfet switch (160 um,
  about 15 Ohm) only while pre is not 00, gives vdda/2 and
  vdda/2 +- 0.222 vdda (+-0.4 V at 1.8 V); it draws 225 uA while on, about
  1 kOhm a side at the 10 and 11 taps. Each tie has two transmission gates a
  side from its tap: one onto the output (nfet 2 um, pfet 4 um) and one onto
  C1's node (nfet 10 um, pfet 20 um, about 0.34 kOhm at tt). 01 ties both
  sides to vdda/2, 10 vcp's side high and vcn's low, 11 the reverse. At the
  middle tap the nfets are lvt: a standard nfet keeps about 0.1 V of
  overdrive at vdda/2 at ss and -40 C. A decoder of kit gates drives the
  gates.
- **Wire estimates.** 20 fF on vcp, vcn, zp and zn (nets between blocks:
  hipq_lf carries none there), 3 fF on every inner net.

139 kit devices: 127 FETs (255 unit transistors counting multipliers), 7
poly resistors, 5 MIM capacitors (3.3 pF in all); 52 wire estimates. The
ties onto C1 cost 12 FETs; before them the pump had 115 FETs (212 units).
The first cut had 126 (112 FETs, 181 units, 9 resistors, 5 MIM).

### Results (schematic with wire estimates)

Design decks in `benches/blocks/`, run by `signoff sim` at any corner (no
kit paths, no .temp; supply {vdd}; hipq_cp, hipq_bias and hipq_lf by name),
e.g. `signoff sim signoff/hipq.toml cp_leak --corner ss_hot`; lf_ac and cp_mm
need the [[bench]] entries at the end of this section. hipq_bias feeds ib_cp
and ib_cmfb; up, upb, dn, dnb, en, pre and trim reach the pump through two
kit inverters. Every figure below is from the schematic, one `signoff sim`
run per deck and corner; tt is 1.80 V and 25 C, ss_hot 1.71 V and 125 C,
ff_cold 1.89 V and -40 C. Unless a cell says otherwise, the runs are of this
revision (the ties onto C1, runs of 2026-12-21); cells marked "earlier" come
from the revision before it (ties on the outputs alone), whose pump devices
and CMFB are the same, and were not rerun (cp_pulse at ss_hot and ff_cold).
At tt cp_pulse moved by under 1 % from its earlier figures.

| figure (deck: printed name) | tt | ss_hot | ff_cold |
|---|---|---|---|
| leak across vctl, en high, idle, vctl = +0.8 / -0.8 V (cp_leak: leak_p08_na, leak_m08_na) | -3.10 / +3.10 nA | -3.62 / +3.62 nA | -3.55 / +3.55 nA |
| leak across vctl, en low (hold), +0.8 / -0.8 V (cp_leak: hold_leak_p08_na, hold_leak_m08_na) | -0.027 / +0.027 nA | -0.558 / +0.558 nA | -0.012 / +0.012 nA |
| common-mode error at vctl = +-0.8 V after 4 us from the right common mode (cp_leak: cm_err_p08_mv) | +2.5 mV | +8.3 mV | +2.9 mV |
| I at trim 2, vctl = 0, up / dn (cp_current: icp_up_ua, icp_dn_ua) | 28.67 / 28.69 uA | 23.72 / 23.73 uA | 35.47 / 35.50 uA |
| I over the window against nominal, least / most (cp_current: icp_window_min_pct, icp_window_max_pct) | -2.4 / +0.8 % | -2.9 / +1.0 % | -2.5 / +0.8 % |
| up/dn mismatch, worst in the window, no mismatch (cp_current: mismatch_pct) | 2.06 % | 2.52 % | 2.05 % |
| filter R (cp_current: r_lf_kohm) | 29.50 kOhm | 33.89 kOhm | 25.08 kOhm |
| I x R (cp_current: ixr_v) | 0.846 V | 0.804 V (-5.0 %) | 0.890 V (+5.2 %) |
| pump power, idle, vctl = 0 (cp_current: power_mw) | 0.184 mW | 0.150 mW | 0.234 mW |
| common mode from 150 mV low at vctl = +0.8 V: error at 20 / 40 / 80 us (cp_hold: cp_cm_err_20us_mv, _40us_mv, _80us_mv) | -14.9 / +3.8 / +5.0 mV | -16.0 / +14.5 / +16.6 mV | -9.7 / +4.9 / +5.5 mV |
| time to come within 10 mV (cp_hold: cp_cm_settle_us) | 22.02 us | 21.59 us | 19.85 us |
| largest common-mode error after 1 us, + high (cp_hold: cp_cm_err_max_mv) | +5.0 mV | +16.6 mV | +5.7 mV |
| vctl drift with en high over those first 40 us (cp_hold: cp_vctl_drift_en_40us_mv) | -6.80 mV | -7.52 mV | -9.10 mV |
| hold: vctl / common-mode drift over 10 us, en low, up and dn pulsing (cp_hold: cp_hold_vctl_drift_10us_mv, cp_hold_cm_drift_10us_mv) | -0.019 / -0.005 mV | -0.335 / -0.325 mV | -0.010 / +0.004 mV |
| preset 01: vctl, and common-mode error after 5.8 us from an empty filter (cp_pre: cp_pre_vctl_0_mv, cp_pre_cm_01_mv) | 0 mV, -2.4 mV | 0 mV, -2.4 mV | 0 mV, -2.6 mV |
| preset 10 / 11: vctl (cp_pre: cp_pre_vctl_pos_v, cp_pre_vctl_neg_v); target +-0.444 vdda | +-0.7976 V (target 0.800) | +-0.7568 V (0.760) | +-0.8374 V (0.840) |
| preset 10 to 11: vctl within 1 % / 0.1 % of the step (cp_pre: cp_pre_settle_1pct_us, cp_pre_settle_01pct_us) | 0.156 / 0.234 us | 0.202 / 0.300 us | 0.115 / 0.173 us |
| preset 10 to 11: vctl off its level 0.16 / 0.64 us after the change (cp_pre: cp_pre_err_11_016us_mv, _064us_mv) | 14.3 / 0.0001 mV | 40.2 / 0.0021 mV | 2.7 / 0.0001 mV |
| preset 11 to 01: the same (cp_pre: cp_pre_err_01_016us_mv, _064us_mv) | 0.0004 / 0.0003 mV | 0.0020 / 0.0005 mV | 0.0022 / 0.0005 mV |
| C1 nodes' lag behind vctl at the end of 3 us of 11 (cp_pre: cp_pre_c1_lag_mv) | 0.0 mV | -0.1 mV (0.0001 V) | 0.0 mV |
| vctl's move in the 4 us after the ties open (cp_pre: cp_pre_release_drift_mv) | -0.42 mV | -0.24 mV | -0.44 mV |
| supply power with the preset ladder on / off (cp_pre: cp_power_ladder_on_mw, _off_mw) | 0.594 / 0.181 mW | 0.473 / 0.147 mW | 0.768 / 0.232 mW |
| charge of the PFD's reset overlap (up and dn together 200 ps), vctl = -0.8 / -0.4 / 0 V, as a time at the corner's own trim-2 current (cp_pulse: both; cp_reset_charge_max_ps is printed at 28.57 uA) | 182 / 62 / 0 ps (5.22 / 1.78 / 0 fC) | 192 / 68 / 0 ps (4.57 / 1.61 / 0 fC) (earlier) | 167 / 61 / 0 ps (5.95 / 2.18 / 0 fC) (earlier) |
| a 1 ns up / dn pulse counted as, vctl = -0.8 V, at the corner's own current (cp_pulse) | 1036 / 754 ps | 1056 / 657 ps (earlier) | 1033 / 813 ps (earlier) |
| the same at vctl = -0.4 V / 0 V | 1018 / 902 ps; 989 / 989 ps | 1035 / 866 ps; 991 / 991 ps (earlier) | 1016 / 923 ps; 991 / 991 ps (earlier) |

cp_pulse prints its times at 28.57 uA (the deck does not know the corner's
current); the table divides its charge by cp_current's trim-2 current at
that corner (28.68 uA at tt; 23.76 uA at ss_hot and 35.55 uA at ff_cold in
the earlier runs). The wider C1 gates leak more at 125 C: with en low vctl
now drifts 0.34 mV in 10 us at ss_hot (0.022 mV before), about 34 ppm of
frequency over a reference loss.

**Leak.** Positive when it raises vctl: both ends draw vctl toward 0, as the
CMFB's output devices do (their output resistance). In lock it is a static
phase offset of I_leak / I x 20 ns: about 2 ps at the window's edge (the
first cut: about 210 ps). cp_leak reads it with zero-volt ammeters between
the pump and hipq_lf, on the outputs and on C1's nodes (where the ties'
gates sit), averaged over 2 to 4 us.

**Common mode.** From 150 mV low the class-A CMFB slews (about 7 mV/us) and
comes within 10 mV after 20 to 22 us at every corner; it then rises slowly,
overshooting by under 0.2 mV, to its static error at vctl = +0.8 V: about
+5 mV at tt and ff_cold and +17 mV at ss_hot after 80 us (cp_leak's 4 us
figures start from the right common mode and had not settled). At ss_hot
that puts vcp 0.44 V below vdda at vctl = +0.8 V, 10 mV inside the window's
0.45 V headroom; cp_current's window edges are taken at the ideal common
mode.

**Presets.** The ties set vctl to exactly 0 under 01 (both sides on one
node) and within 0.5 % of +-0.444 vdda under 10 and 11. They drive the
outputs and C1's nodes together, so vctl follows the tap at once and C1
within tens of ns; the sequencer waits 0.64 us after a change of pre before
it counts, and 0.16 us (8 reference cycles) of 01 before it closes the
loop. A step from 10 to 11 (1.6 V) comes within 1 % in 0.12 to 0.22 us and
within 0.1 % in 0.17 to 0.33 us over the corners and crossings below, and
is at most 0.013 mV off at 0.64 us (ss_cold); a change to 01 settles in
under 50 ns, because both sides' currents meet at the middle tap and the
ladder carries none of them. C1 lags vctl by under 0.5 mV at the end of a
3 us tie, and vctl moves by under 0.5 mV in the 4 us after the ties open.
Under 01 from an empty filter the common mode is 1.9 to 3.3 mV low after
5.8 us (the ladder switch's drop). The ladder draws 0.29 to 0.41 mW while
tied (cp_pre, ladder on less off), only during calibration. The old ties,
which held the outputs alone, left C1 to follow through R in about 1 us
(doc/failures/cp-pre-ties-c1-through-r.md).

**Charge per lock cycle.** With up and dn together for 200 ps, the steering
switches' shared charge moves vctl toward 0 at the window's edges, as
182 ps (tt), 192 ps (ss_hot) and 167 ps (ff_cold) of pump current would at
vctl = -0.8 V (the first cut after its fix: 127 ps at tt; failure note "cp:
steering switches share charge at the window's edges"). In lock the loop
cancels it with a static phase offset of that size inside the same pulse;
it stays under half of `wide`'s 0.4 ns threshold on the XOR of up and dn.
A lone 1 ns dn pulse at vctl = -0.8 V counts as 657 to 813 ps, a lone up
pulse as 1033 to 1056 ps; at vctl = 0 both count as 989 to 991 ps. By the
pump's symmetry +vctl mirrors -vctl (cp_pulse runs -0.8, -0.4 and 0 V).

**Mismatch samples** (cp_mm, tt, the kit's mismatch on: 20 samples, seeds 1
to 20, `signoff sim CONFIG cp_mm --corner tt --samples 20` with a private row
of `samples = 20`, `statistic = "3sigma"` on cp_mm.mm_pct). Each sample reads
up and dn at trim 2 at vctl = +0.8 and -0.8 V through zero-volt ammeters and
prints |up - dn| / mean at the worse edge (mm_pct):

| | nominal (no mismatch) | mean | sigma | mean + 3 sigma | least / greatest sample |
|---|---|---|---|---|---|
| mm_pct, the worse edge | 2.06 % | 2.27 % | 0.25 % | 3.03 % | 1.95 / 2.68 % |
| mm_p08_pct, vctl = +0.8 V (signed) | -2.06 % | -2.09 % | 0.40 % | 3.29 % (magnitude: 2.09 + 3 x 0.40) | -2.68 / -1.38 % |
| mm_m08_pct, vctl = -0.8 V (signed) | +1.77 % | +1.75 % | 0.41 % | 2.98 % | 1.16 / 2.49 % |
| icp_ua, mean of up and dn at vctl = +0.8 V | 28.53 uA | 28.70 uA | 0.73 uA | | 27.64 / 30.17 uA |

The budget (HIPQ architecture, "Budgets of the binding rows", reference
spur: pump mismatch under 5 %) is met on the schematic at tt: 3.03 % for the
worse edge, 3.29 % taking the +0.8 V edge alone (the stricter reading). The random part is 0.40 % sigma at each edge
(0.87 % at L = 2). ss_hot's systematic 2.53 % with the same random part
would reach about 3.7 % (estimate: samples run at tt only). Wall time: 334 s
for the 20 samples (17 s each).

**Wall time** (one run each): the earlier revision's, machine shared,
`-j 1`: cp_leak 3 to 4 s a corner; cp_current 166 s (tt), 178 s (ss_hot),
158 s (ff_cold); cp_hold 268 s (tt), 254 s (ss_hot), 282 s (ff_cold);
cp_pre 7 to 8 s a corner; cp_pulse 483 s (tt), 447 s (ss_hot), 465 s
(ff_cold); cp_mm 17 s a sample; lf_ac under 2 s a corner. This revision's,
with the machine loaded (6 to 7 on 8 cores, two of its decks at once):
cp_leak 11 to 17 s; cp_pre 70 to 101 s (22 us of tie sequence); cp_current
312 s (tt), 768 s (ss_hot), 711 s (ff_cold); cp_hold 698 s (tt), 1375 s
(ss_hot), 1069 s (ff_cold); cp_pulse 1794 s (tt).

[[bench]] entries for signoff/hipq.toml (cp_leak, cp_current, cp_hold,
cp_pre and cp_pulse are there already):

    [[bench]]
    name = "lf_ac"
    deck = "benches/blocks/lf_ac.sp"

    [[bench]]
    name = "cp_mm"
    deck = "benches/blocks/cp_mm.sp"
    minutes = 30

Not run on this revision: cp_mm (the 20 mismatch samples above are the
earlier revision's, whose pump devices are the same); the kit's sf and fs
corners (benches/corners.toml) for any pump deck; mismatch samples at ss_hot
or ff_cold (signoff runs samples at the typical corner); .noise of the pump
and filter (the jitter bench's share).

### Pump bench (the model fit's pump deck alone)

`signoff sim signoff/hipq.toml pump --corner C` (benches/pump.py) runs
hipq_lf's admittance and the pump deck of the model's fit (hipq.fit): copy A
with its outputs held through kit poly (currents at trim 2, the leak with en
high and low, the bias's start), copy B into hipq_lf with en low through the
tie sequence (pre 01 settled, then 11 at 0.1 us, 10 at 2.1 us and 01 at
4.1 us, each held 2 us), and fits the ties' resistances as the model bench
does. The row pump_current (tt) reads its icp_ua, and the trim-decode fault
(tests/faults/cp_trim_decode.patch) reruns it: on a patched copy at tt it
read 37.28 uA against 25.9 to 31.6 (86 s). CI's clean-clone run of
e5fd6e6 (2026-12-21 23:47) caught it at the same 37.28 uA, and the runs
of 9ca352f and c1cc01a caught it again. Schematic, runs of 2026-12-21
with the machine shared (load 6 to 7 on 8 cores):

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| icp_ua / icp_dn_ua (trim 2, vctl 0) | 28.81 / 28.81 | 23.82 / 23.82 | 35.66 / 35.66 | 26.81 / 26.81 | 27.58 / 27.58 | 32.07 / 32.07 | 26.50 / 26.50 |
| r_kohm | 29.50 | 33.89 | 25.08 | 29.50 | 29.47 | 25.05 | 33.92 |
| ixr_v (against tt) | 0.8499 | 0.8071 (-5.0 %) | 0.8942 (+5.2 %) | 0.7907 (-7.0 %) | 0.8128 (-4.4 %) | 0.8033 (-5.5 %) | 0.8988 (+5.8 %) |
| leak_p08_na / leak_m08_na (0.2 us windows) | -0.18 / +0.05 | -0.95 / +0.59 | -0.13 / +0.02 | -0.02 / +0.01 | -2.82 / +2.30 | -2.02 / +0.76 | -0.03 / +0.01 |
| hold_leak_na | -0.028 | +0.561 | -0.012 | -0.011 | +2.141 | +0.566 | -0.012 |
| bias_start_ns | 106.8 | 164.4 | 71.7 | 123.6 | 128.7 | 178.9 | 85.0 |
| pre_v (V) | 0.7976 | 0.7568 | 0.8374 | 0.7573 | 0.7570 | 0.7562 | 0.8378 |
| tie_settle_us (0.1 %) | 0.234 | 0.301 | 0.174 | 0.332 | 0.224 | 0.190 | 0.279 |
| tie_err_016_mv / tie_err_064_mv | 14.3 / 0.0003 | 40.0 / 0.0018 | 2.7 / 0.0004 | 54.7 / 0.0128 | 10.9 / 0.0002 | 4.5 / 0.0002 | 32.2 / 0.0014 |
| tie_tau_fast_ns / tie_tau_slow_ns (11 to 10) | 5.06 / 39.3 | 5.90 / 50.9 | 3.60 / 27.8 | 7.55 / 54.5 | 2.86 / 35.5 | 4.14 / 32.5 | 5.28 / 44.5 |
| tie_rt_kohm / tie_rz_kohm / tie_rl_kohm | 1.814 / 0.342 / 1.074 | 2.756 / 0.466 / 1.179 | 1.112 / 0.230 / 0.916 | 2.881 / 0.709 / 1.408 | 1.488 / 0.288 / 1.019 | 3.006 / 0.465 / 0.891 | 1.040 / 0.231 / 1.204 |
| tie_fit_mv / tie_fit_rms_mv | 61.4 / 5.64 | 56.6 / 5.16 | 69.3 / 4.53 | 116.3 / 12.11 | 46.7 / 3.57 | 50.8 / 4.61 | 59.2 / 5.33 |
| wall time | 75 s | 102 s | 98 s | 98 s | 89 s | 94 s | 90 s |

The deck's leak windows start 0.2 us after each 10 ns move of the held
outputs, before the CMFB has settled; cp_leak, which waits 2 us, gives the
leak in lock (tables above and below). The tie fit's largest misfit falls in
the first nanoseconds after a change (the decoder's delay and the gates'
turn-on). The model bench compares the model's ties with a transistor record
that this fit never reads, the sequencer's own run of the ties, at the
close's wait and over the check's window (doc/model.md, "The ties against
the transistors").

### Corner crossings

The crossings that the specification's ranges allow (benches/corners.toml:
ss_cold is ss, 1.71 V, -40 C; ff_hot is ff, 1.71 V, 125 C; ss_lowrc is ss,
1.71 V, 125 C with low R and C; ff_highrc is ff, 1.89 V, -40 C with high R
and C), beside the project's corners, on the shortest decks: the pump bench
(above), cp_leak, cp_pre and lf_ac, and cp_current for the current over the
window, one `signoff sim benches/corners.toml DECK --corner C` run each
(schematic, 2026-12-21; cp_current took 378 to 881 s a crossing on the
loaded machine):

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|---|---|
| I at trim 2, a side (pump bench) | 28.81 uA | 23.82 uA | 35.66 uA | 26.81 uA | 27.58 uA | 32.07 uA | 26.50 uA |
| I x R against tt (pump bench; budget 7 %) | 0.850 V | -5.0 % | +5.2 % | -7.0 % | -4.4 % | -5.5 % | +5.8 % |
| I over the window against nominal, least / most (cp_current; budget 10 %) | -2.4 / +0.8 % | -2.9 / +1.0 | -2.5 / +0.8 | -1.6 / +0.5 | -3.5 / +1.7 | -3.0 / +0.9 | -2.9 / +1.0 |
| up/dn mismatch, worst in the window, no mismatch (cp_current) | 2.06 % | 2.52 | 2.05 | 1.81 | 3.05 | 3.39 | 2.12 |
| leak across vctl, en high, +0.8 / -0.8 V (cp_leak; budget 20 nA) | -3.10 / +3.10 nA | -3.62 / +3.62 | -3.55 / +3.55 | -3.11 / +3.11 | -6.37 / +6.38 | -8.34 / +8.34 | -2.57 / +2.57 |
| leak with en low (hold), at the window's ends (cp_leak) | 0.027 nA | 0.558 | 0.012 | 0.011 | 2.12 | 0.561 | 0.012 |
| common-mode error at +-0.8 V after 4 us (cp_leak) | +2.5 mV | +8.3 | +2.9 | -1.1 | +3.1 | +14.0 | +1.9 |
| pre 10 / 11: vctl (cp_pre) | +-0.7976 V | +-0.7568 | +-0.8374 | +-0.7573 | +-0.7570 | +-0.7562 | +-0.8378 |
| pre 10 to 11: within 1 % / 0.1 % (cp_pre) | 0.156 / 0.234 us | 0.202 / 0.300 | 0.115 / 0.173 | 0.220 / 0.332 | 0.149 / 0.224 | 0.127 / 0.190 | 0.186 / 0.278 |
| pre 10 to 11: off at 0.16 us / 0.64 us (cp_pre) | 14.3 / 0.0001 mV | 40.2 / 0.0021 | 2.7 / 0.0001 | 54.6 / 0.0127 | 10.9 / 0.0003 | 4.5 / 0.0004 | 32.2 / 0.0016 |
| pre 11 to 01: off at 0.16 us / 0.64 us (cp_pre) | 0.0004 / 0.0003 mV | 0.0020 / 0.0005 | 0.0022 / 0.0005 | 0.045 / 0.0001 | 0.0000 / 0.0001 | 0.0026 / 0.0006 | 0.0027 / 0.0006 |
| common mode under 01 from an empty filter (cp_pre) | -2.4 mV | -2.4 | -2.6 | -2.7 | -2.3 | -3.3 | -1.9 |
| supply power, ladder on / off (cp_pre) | 0.594 / 0.181 mW | 0.473 / 0.147 | 0.768 / 0.232 | 0.528 / 0.155 | 0.548 / 0.194 | 0.644 / 0.203 | 0.569 / 0.172 |
| filter R / C1 + C2 / C2 (lf_ac) | 29.50 kOhm / 26.866 / 0.871 pF | 33.89 / 30.138 / 0.980 | 25.08 / 23.765 / 0.768 | 29.50 / 26.866 / 0.871 | 29.47 / 26.866 / 0.871 | 25.05 / 23.765 / 0.768 | 33.92 / 30.138 / 0.980 |

The pump works at every crossing. The one miss met there, the middle tap's
gates at ss_cold (97 mV still off at 0.16 us, 12 mV at 0.64 us), is mended
with lvt nfets (doc/failures/cp-pre-middle-tap-ss-cold.md) and kept as a
case: the model bench's tie_agreement row reads the sequencer's run of the
ties at every corner, two changes to 01 among them, from the close's wait
on, and cp_pre prints the 01 change's error at both waits. I x R falls
to -7.0 % at ss_cold, at the edge of its 7 % budget: the current follows
vdda by design (Icp = k vdda / R), so the 1.71 V supply alone takes 5 %, and
the filter's R is nominal there while the reference resistor is cold. At
ss_lowrc the CMFB's static error at the window's edge reaches +14.0 mV after
4 us (ss_hot: +8.3 mV), which with vcp at vdda/2 + 0.4 V leaves vcp 0.441 V
below vdda, 9 mV inside the window's 0.45 V headroom; cp_hold, the 80 us
deck, was not run at the crossings, nor was cp_pulse. The systematic up/dn
mismatch at the window's edge reaches 3.39 % at ss_lowrc; with the random
part measured at tt (0.40 % sigma) that is about 4.6 % at 3 sigma against
the 5 % budget (estimate: samples run at tt only).

### Trim (vctl = 0, cp_current, schematic, this revision)

| trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| target at 1.8 V, uA | 20.00 | 24.29 | 28.57 | 32.86 | 37.14 | 41.43 | 45.71 | 50.00 |
| tt, uA | 20.19 | 24.44 | 28.68 | 32.91 | 37.11 | 41.32 | 45.51 | 49.69 |
| ss_hot, uA | 16.71 | 20.22 | 23.72 | 27.21 | 30.69 | 34.16 | 37.61 | 41.05 |
| ff_cold, uA | 24.99 | 30.24 | 35.48 | 40.71 | 45.92 | 51.12 | 56.31 | 61.48 |

At ss_hot and ff_cold the whole table scales with vdda / R, as the filter's
R moves the other way (I x R above).

### Known limits

- The CMFB is class A with 0.21 uA a side: the common mode slews at most
  0.21 uA / 27 pF, so a 150 mV error takes 20 to 22 us (cp_hold; the first
  cut, 2.5 uA and a 4 MOhm sense, 3.7 to 6.7 us). The presets set vctl
  (0 exactly under 01, within 0.5 % under 10 and 11) and the common mode
  within 3.3 mV of vdda/2 (cp_pre).
- The ties' gates are not linear resistors: the model's two-node fit of
  them misses the transistors by up to 47 to 116 mV in the first
  nanoseconds after a change (the decoder's delay and the gates' turn-on;
  5 to 12 mV rms over the first microsecond). On the sequencer's run, which
  the fit never reads, it is 0.6 to 4.8 mV off 0.16 us after a change to
  10 or 11 and within 0.002 counts of the transistors over each count
  window at tt, ss_hot and ff_cold (model bench's tie_agreement, runs of
  2026-12-22, doc/model.md).
- The sense's linearity rests on kn = kp of the lvt inverters; the corners'
  n/p skew leaves a static common-mode error at vctl = +-0.8 V, largest at
  ss_hot (cp_hold, cp_leak above). sf and fs were not run.
- The up/dn mismatch is 2.06 % (tt, ff_cold) and 2.53 % (ss_hot)
  systematic at the window's edge; with the random part measured at tt
  (0.40 % sigma, 20 samples) it reaches 3.0 to 3.3 % at tt against the 5 %
  budget, about 3.7 % at ss_hot (estimate).
- The steering switches' shared charge (167 to 192 ps of pump current a
  cycle at vctl = -0.8 V) sets a static phase offset of that size in lock at
  the window's edges; per-side dump nodes would remove it.
- No .noise run yet (the jitter bench's pump and filter share).
