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
- **Pump.** Each side has one pfet source (lvt, 4 x 10/2 um, two fingers) and
  one nfet sink (4 x 3/2 um, two fingers) that never turn off.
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
- **CMFB.** Two 2 MOhm poly resistors sense (vcp + vcn)/2; an lvt nfet pair
  (6/1 um) compares it with vdda/2, and its pfet diode sets two controlled
  pfet sources (8/4 um, 2.5 uA at balance) against two fixed nfet sinks
  (2.5 uA). The diode load keeps the common-mode transconductance a side
  below 1/R (34 uS), so the common-mode loop closes on C1 + C2 and not on C2
  alone. In hold (en low) transmission gates open the sense and the
  controlled sources and fixed sinks are switched off at their gates; the
  amplifier keeps running (failure note "cp: the running CMFB drained the filter in hold").
- **Presets.** A ladder of four poly resistors (11.1, 8.9, 8.9, 11.1 kOhm),
  powered by a pfet switch only while pre is not 00, gives vdda/2 and
  vdda/2 +- 0.222 vdda (+-0.4 V at 1.8 V). Six transmission gates tie the
  outputs: 01 both to vdda/2, 10 vcp high and vcn low, 11 the reverse. A
  decoder of kit gates drives them.
- **Wire estimates.** 20 fF on vcp and vcn, 3 fF on every inner net.

126 kit devices: 112 FETs (181 unit transistors counting multipliers), 9 poly
resistors, 5 MIM capacitors (3.3 pF in all); 53 wire estimates.

### Results (schematic with wire estimates)

Design decks in `benches/blocks/`, tt as written, ss_hot and ff_cold by the
two commented lines at each deck's head (plus model section, supply and
temperature), run from the project's root. hipq_bias feeds ib_cp and
ib_cmfb; up, upb, dn, dnb, en, pre and trim reach the pump through two kit
inverters from sources with 100 ps edges. The vfb clamp went in after the tt
hold and lock-cycle runs and the ff_cold current run; it is off in use, and
those rows were not run again.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| I at trim 2, vctl = 0 | 28.82 uA | 23.87 uA | 35.69 uA |
| I over the window, least / most | 27.92 / 29.16 uA | 22.99 / 24.26 uA | 34.56 / 36.11 uA |
| the same against nominal | -3.1% / +1.2% | -3.7% / +1.6% | -3.2% / +1.2% |
| up/dn mismatch, worst in the window | 2.7% | 3.2% | 2.7% |
| filter R (hipq_lf) | 29.50 kOhm | 33.89 kOhm | 25.08 kOhm |
| I x R | 0.850 V | 0.809 V (-4.9%) | 0.895 V (+5.3%) |
| up and dn both on, net differential current, vctl = 0 | 0.020 uA | 0.013 uA | 0.033 uA |
| charge per lock cycle at vctl = -0.8 / -0.4 V (toward 0; mirror image above 0) | 3.61 / 1.32 fC | 3.47 / 1.31 fC | 3.87 / 1.53 fC |
| the same as time at the corner's current | 125 / 46 ps | 145 / 55 ps | 109 / 43 ps |
| idle leak at vctl = +-0.8 V, en high | 307 nA | 276 nA | 362 nA |
| CMFB: time to within 10 mV, from 150 mV low | 4.9 us | 6.7 us | 3.7 us |
| CMFB: error after 10 us | -3.7 mV | -5.8 mV | -3.0 mV |
| hold: vctl's change over 10 us, en low | -4.6 uV | -31 uV | -3.6 uV |
| presets: vctl at pre 10 / 11 | +0.797 / -0.796 V | +0.756 / -0.755 V | +0.837 / -0.837 V |
| presets: target (0.444 vdda) | +-0.800 V | +-0.760 V | +-0.840 V |
| presets: settling to 1% of the 10 -> 11 step | 2.7 us | 3.3 us | 2.0 us |
| power, pump's own vdda | 0.184 mW | 0.153 mW | 0.230 mW |
| power with the preset ladder on (en low) | 0.257 mW | 0.208 mW | 0.326 mW |

- **Current**: I = C dV/dt on 40 pF of MIM a side, over 30 ns inside a 40 ns
  pulse, less the idle slope (cp_current.sp). The window's edges are
  vctl = +-0.8 V about vdda/2. "Nominal" is trim 2 at vctl = 0.
- **Mismatch**: differential up current against differential dn current,
  (I_up - I_dn) / mean, the largest over five points of the window; zero at
  vctl = 0, with the sign of -vctl. Ten mismatch samples at tt (tt_mm, seeds
  1 to 10, operating points with the outputs held at vdda/2) gave a random
  part of 0.87% (sigma) and an idle differential current of 38 nA (sigma,
  the CMFB's output devices: about 27 ps of static phase offset in lock).
- **I x R**: trim 2's current times the filter's R at the same corner; it
  follows vdda (+-5%), and everything else adds under 0.5%.
- **Charge per lock cycle**: 20 cycles at 50 MHz of up and dn together for
  200 ps (the PFD's reset overlap), cp_pulse.sp. It pushes vctl toward 0 and
  grows toward the window's edges (failure note "cp: steering switches share charge at the window's edges").
  It lands inside the pulse, so the loop cancels it with a static phase
  offset (the next row) rather than a ripple.
- **Idle leak**: the sense divider and the CMFB's output devices draw vctl
  toward 0 while en is high; in lock this is a static phase offset of
  I_leak / I x 20 ns (about 210 ps at the window's edge at tt).
- **CMFB**: cp_hold.sp run 1, from vctl = +0.8 V with the common mode 150 mV
  low, pump idle, hipq_lf as load.
- **Hold**: cp_hold.sp run 2, en low for 10 us from vctl = +0.8 V with up and
  dn pulsing (2 ns every 20 ns).
- **Presets**: cp_pre.sp from an empty filter, en low; settling is 1% of the
  1.6 V step from pre 10 to 11 and is set by the filter (R C1).
- **Power**: the pump's own vdda, idle, en high, presets off. The bias's
  20 uA into ib_cp and ib_cmfb are counted in hipq_bias.

### Trim (tt, vctl = 0)

| trim | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| target, uA | 20.00 | 24.29 | 28.57 | 32.86 | 37.14 | 41.43 | 45.71 | 50.00 |
| measured, uA | 20.36 | 24.60 | 28.82 | 33.03 | 37.22 | 41.39 | 45.55 | 49.69 |

At ss_hot and ff_cold the whole table scales with vdda / R (trim 0 to 7:
16.86 to 41.09 uA at ss_hot, 25.22 to 61.56 uA at ff_cold).

### Known limits

- The charge per lock cycle grows toward the window's edges (125 ps of
  current at |vctl| = 0.8 V, 46 ps at 0.4 V, tt). Per-side dump nodes driven
  from each output would remove it but need a rail-to-rail buffer input; it
  is left unless the loop bench's reference spur asks for it.
- The common-mode loop is slow by design (under 34 uS a side against 27 pF):
  a 150 mV error takes 3.7 to 6.7 us to come within 10 mV. Presets set the common
  mode exactly, so only start-up without presets waits for it.
- Presets settle through the filter's R: 2.0 to 3.3 us to 1% over corners for
  a 1.6 V step; the band check must wait that long after changing pre.
- The up/dn mismatch is 2.7 to 3.2% systematic at the window's edges, plus
  about 0.87% (sigma) random: at 3 sigma the worst corner's edge reaches
  about 5.8%.
- No .noise run yet (the jitter bench's pump and filter share).
