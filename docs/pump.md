# hipq_cp and hipq_lf: charge pump with CMFB, and loop filter

Ports, in order:
`hipq_cp vdda vss up upb dn dnb en pre[1:0] trim[2:0] ib_cp ib_cmfb vcp vcn`,
`hipq_lf vcp vcn vss`.

## hipq_lf

Each side: R in series with C1 from the output to vss, and C2 from the output
to vss, with the values of the loop-values table in the integration notes.

| part | device | value |
|---|---|---|
| R | res_xhigh_po_0p69, L 9.357 um | 29.5 kOhm at tt; the pump's reference resistor is the same model and width |
| C1 | cap_mim_m3_1, 13 units of 31.47 x 31.47 um, bottom plate to vss | 26.0 pF (the model gives 2 fF/um2 on (W + 0.15)(L + 0.15)) |
| C2 | cap_mim_m3_1, 20.71 x 20.71 um | 0.87 pF |
| wire | ideal C to vss | 20 fF on vcp and vcn, 3 fF on the C1 node |

`benches/blocks/lf_ac.sp` reads the admittance at vcp: C1 + C2 from its
imaginary part at 1 kHz, R and C2 at 1 GHz.

| corner | R | C1 + C2 (+ wire) | C2 (+ wire) |
|---|---|---|---|
| tt, 25 C | 29.50 kOhm | 26.89 pF | 0.891 pF |
| ss_hot: ss, 125 C, high R and C | 33.89 kOhm | 30.16 pF | 1.000 pF |
| ff_cold: ff, -40 C, low R and C | 25.08 kOhm | 23.79 pF | 0.788 pF |

The kit moves R and C together, so the filter's zero (R C1) moves by +29% at
ss_hot and -25% at ff_cold; the pump's current follows 1/R, so the loop gain
(I x R) does not. MIM area: 2 x 13,900 um2 (0.028 mm2).

## hipq_cp

### Topology

- **Bias inputs.** ib_cp and ib_cmfb (10 uA each from hipq_bias) enter
  diode-connected nfets of four 1/2 um units; mirrors give the reference
  amplifier's tail (5 uA), the dump buffer's tail (10 uA), the CMFB
  amplifier's tail (5 uA) and the CMFB's two fixed sinks (2.5 uA each).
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
  window's edges and quarters the random part of the up/dn mismatch.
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
- **Presets.** A ladder of four poly resistors (11.1, 8.9, 8.9, 11.1 kOhm),
  powered by a pfet switch only while pre is not 00, gives vdda/2 and
  vdda/2 +- 0.222 vdda (+-0.4 V at 1.8 V). Six transmission gates tie the
  outputs: 01 both to vdda/2, 10 vcp high and vcn low, 11 the reverse. A
  decoder of kit gates drives them.
- **Wire estimates.** 20 fF on vcp and vcn, 3 fF on every inner net.

127 kit devices: 115 FETs (212 unit transistors counting multipliers), 7 poly
resistors, 5 MIM capacitors (3.3 pF in all); 50 wire estimates. The first cut
had 126 (112 FETs, 181 units, 9 resistors, 5 MIM): the gate sense costs three
FETs more than the divider sense, and its two 2 MOhm resistors are gone.

### Results (schematic with wire estimates)

Design decks in `benches/blocks/`, run by `signoff sim` at any corner (no
kit paths, no .temp; supply {vdd}; hipq_cp, hipq_bias and hipq_lf by name),
e.g. `signoff sim CONFIG cp_leak --corner ss_hot` with the [[bench]] entries
below. hipq_bias feeds ib_cp and ib_cmfb; up, upb, dn, dnb, en, pre and trim
reach the pump through two kit inverters. Figures of this revision (gate-sense
CMFB, L = 4 pump devices), schematic:

| figure (deck) | tt | ss_hot | ff_cold |
|---|---|---|---|
| leak across vctl, en high, idle, vctl = +0.8 / -0.8 V (cp_leak: leak_p08_na, leak_m08_na) | -3.08 / +3.08 nA | -3.10 / +3.10 nA | -3.55 / +3.55 nA |
| leak across vctl, en low (hold), +0.8 / -0.8 V (hold_leak_p08_na, hold_leak_m08_na) | -0.005 / +0.005 nA | -0.031 / +0.031 nA | -0.004 / +0.004 nA |
| common-mode error at vctl = +-0.8 V after 4 us (cm_err_p08_mv) | +2.5 mV | +8.4 mV | +2.9 mV |
| I at trim 2, vctl = 0, up / dn (cp_current: icp_up_ua, icp_dn_ua) | 28.72 / 28.74 uA | 23.76 / 23.76 uA | not run |
| I over the window against nominal, least / most (icp_window_min_pct, icp_window_max_pct) | -2.4 / +0.8 % | -2.9 / +1.0 % | not run |
| up/dn mismatch, worst in the window (mismatch_pct) | 2.06 % | 2.53 % | not run |
| filter R (r_lf_kohm) | 29.50 kOhm | 33.89 kOhm | not run |
| I x R (ixr_v) | 0.848 V | 0.805 V (-5.0 %) | not run |

The leak is positive when it raises vctl: both ends draw vctl toward 0, as
the CMFB's output devices do (their output resistance). In lock it is a
static phase offset of I_leak / I x 20 ns: about 2 ps at the window's edge
(the first cut: about 210 ps). cp_leak reads it with zero-volt ammeters
between the pump and hipq_lf, averaged over 2 to 4 us.

Measured wall time (machine shared): cp_leak 4 s at each corner, cp_current 166 s at tt and 178 s at ss_hot. cp_current at ff_cold was stopped unfinished.

Not run again on this revision: cp_hold, cp_pre and cp_pulse at every corner
(converted to design decks; runs started but not finished when this page was
written), and mismatch samples. The first cut's figures for them (CMFB
settling 3.7 to 6.7 us, hold drift, presets, charge per lock cycle, 10
mismatch samples at tt: 0.87 % sigma) no longer describe this CMFB or the
L = 4 devices. The scratch runs (not committed) gave: common mode from
150 mV low to within 10 mV in about 20 us at tt (class-A slew of 0.21 uA;
no overshoot), and a static common-mode error of +2 to +18 mV over tt,
ss_hot and ff_cold at vctl = 0 and +-0.8 V after 60 us.

### Trim (tt, vctl = 0)

| trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| target, uA | 20.00 | 24.29 | 28.57 | 32.86 | 37.14 | 41.43 | 45.71 | 50.00 |
| measured, uA (cp_current, tt, this revision) | 20.23 | 24.49 | 28.73 | 32.96 | 37.18 | 41.39 | 45.58 | 49.77 |

In the first cut, at ss_hot and ff_cold the whole table scaled with vdda / R (trim 0 to 7:
16.86 to 41.09 uA at ss_hot, 25.22 to 61.56 uA at ff_cold).

### Known limits

- The CMFB is class A with 0.21 uA a side: the common mode slews at most
  0.21 uA / 27 pF, so a 150 mV error takes about 20 us (the first cut, 2.5 uA
  and a 4 MOhm sense, 5 to 7 us). Presets set the common mode exactly.
- The sense's linearity rests on kn = kp of the lvt inverters; the corners'
  n/p skew leaves +3 to +18 mV of common-mode error at vctl = +-0.8 V
  (largest at ss_hot). sf and fs were not run.
- The up/dn mismatch is 2.06 % (tt) and 2.53 % (ss_hot) systematic at the
  window's edge (was 2.7 and 3.2 %); L = 4 quarters the devices' random part, which was 0.87 % sigma at
  L = 2, so 3 sigma is estimated at about 1.3 % (estimate, not a mismatch
  run): about 3.4 to 3.9 % in all against the 5 % budget. Not yet confirmed by
  mismatch samples.
- The charge per lock cycle (steering switches) was not run again; the
  L = 4 devices double the drain junctions at the steering node.
- No .noise run yet (the jitter bench's pump and filter share).
