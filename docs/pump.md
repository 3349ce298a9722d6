# hipq_cp and hipq_lf: charge pump with CMFB, and loop filter

Ports, in order:
`hipq_cp vdda vss up upb dn dnb en pre[1:0] trim[2:0] ib_cp ib_cmfb vcp vcn`,
`hipq_lf vcp vcn vss`.

## hipq_lf

Each side: R in series with C1 from the output to vss, C2 from the output to
vss (values from the loop-values table of the integration notes).

| part | device | value |
|---|---|---|
| R | res_xhigh_po_0p69, L 9.357 um | 29.5 kOhm at tt; the pump's reference resistor is the same model and width |
| C1 | cap_mim_m3_1, 13 units of 31.47 x 31.47 um, bottom plate to vss | 26.0 pF (2 fF/um2 on (W + 0.15)(L + 0.15), checked by AC) |
| C2 | cap_mim_m3_1, 20.71 x 20.71 um | 0.87 pF |
| wire | ideal C to vss | 20 fF on vcp, vcn; 3 fF on the C1 node |

`benches/blocks/lf_ac.sp` reads the admittance at vcp: C1 + C2 from its
imaginary part at 1 kHz, R and C2 at 1 GHz.

LF_TABLE

The MIM area is 2 x 13,900 um2 (0.028 mm2). The kit's xhigh_po model moves its
sheet resistance by +-15% with the passive corner and barely with temperature;
the pump's current follows 1/R, so I x R holds (below).

## hipq_cp

### Topology

- **Bias inputs.** ib_cp and ib_cmfb (10 uA each from hipq_bias) enter
  diode-connected nfets of four 1/2 um units; mirrors give the reference
  amplifier's tail (5 uA), the dump buffer's tail (10 uA), the CMFB amplifier's
  tail (5 uA) and the CMFB's two fixed sinks (2.5 uA each).
- **V/R reference.** A 2 x 0.5 MOhm poly divider makes vdda/2; a five-device
  amplifier (lvt nfet pair, lvt pfet mirror) drives the gate of 16 pfet units
  so that vdda/2 sits across Rref = 157.5 kOhm of the filter's own resistor
  model: Iref = vdda / (2 Rref) = 5.71 uA. 2 pF on the gate is the loop's
  dominant pole.
- **Trim.** Legs of the same pfet unit (Iref/16 each) sum into the sink bias
  diode: 14 units always, 3, 6 and 12 units through nfet switches on trim[0],
  trim[1], trim[2]. The diode carries I/4 = (14 + 3 trim) x Iref/16, and the
  pump's sinks are four of it, so I = (14 + 3 trim) x vdda / (8 Rref), that
  is 20 uA + trim x 30/7 uA at 1.8 V. A 1:1 nfet copy feeds the source bias
  diode; the pump's sources are four of that.
- **Pump.** On each side one pfet source (4 x 10/2 um, lvt, 2 fingers) and one
  nfet sink (4 x 3/2 um, 2 fingers) run all the time. Minimum-length switches
  steer each into its output or into a common dump node: up sends side p's
  source into vcp and side n's sink out of vcn, dn the reverse. The dump
  always receives a matched source and sink (idle: all four; up or dn alone:
  the other pair), so it carries only their mismatch; a follower (lvt nfet
  pair, 10 uA) holds it at vdda/2 with 0.5 pF beside it. Up and dn pass the
  same devices in mirror image, so their differential currents match whatever
  the source-to-sink ratio; what remains is each device's output resistance
  at the window's edges.
- **Switch drive.** NAND(up, en) and NOR(upb, enb) drive the up path's
  switches, NAND(dn, en) and NOR(dnb, enb) the dn path's: one gate delay from
  either input, and en low steers all four currents into the dump.
- **CMFB.** Two 2 MOhm poly resistors sense (vcp + vcn)/2; an lvt nfet pair
  compares it with vdda/2 and its pfet diode sets two controlled pfet sources
  (8/4 um, 2.5 uA at balance) against two fixed nfet sinks (2.5 uA). The diode
  load keeps the common-mode transconductance near 25 uS, below 1/R, so the
  common-mode loop closes on C1 + C2 and not on C2. Hold: en low opens the
  sense (transmission gates) and turns the controlled sources and fixed sinks
  off through their gates; the amplifier keeps running.
- **Presets.** A ladder of four poly resistors (11.1, 8.9, 8.9, 11.1 kOhm),
  switched on by a pfet only while pre is not 00, gives vdda/2 and
  vdda/2 +- 0.222 vdda (+-0.4 V at 1.8 V). Six transmission gates tie vcp and
  vcn: 01 both to vdda/2, 10 vcp high and vcn low, 11 the reverse; a
  two-level decoder of kit gates drives them.
- **Wire estimates.** 20 fF on vcp and vcn, 3 fF on every inner net.

125 kit devices (111 FETs, 180 units counting multipliers; 9 poly resistors;
5 MIM capacitors) and 53 wire estimates.

### Results (schematic with wire estimates)

Design decks in `benches/blocks/` (tt as written; ss_hot and ff_cold by the
lines named at each deck's head). hipq_bias is stood in for by a kit pfet
mirror on a poly resistor; clocks and levels reach the pump through two kit
inverters with 100 ps source edges.

CP_TABLE

Notes on the rows:

- Current: I = C dV/dt on 40 pF of MIM a side over 30 ns inside a 40 ns
  pulse, less the idle slope; the window's edges are vctl = +-0.8 V about
  vdda/2 (each output within 0.4 V of vdda/2).
- Mismatch: differential up current against differential dn current,
  (I_up - I_dn) / mean, largest over the window; it is zero at vctl = 0 and
  changes sign with vctl.
- I x R: the pump's current at trim 2 times the filter's R at the same corner.
  It follows vdda (+-5%); the rest is under 0.5%.
- Charge per lock cycle: 20 cycles at 50 MHz of up and dn together for 200 ps
  (the PFD's reset overlap), as a time at the nominal current. Each switching
  event shares the drain node's charge with the output; the swing of that
  node is largest where the output sits near the device's own rail, so the
  error grows toward the window's edges and pushes vctl toward 0, like a
  leak (docs/failures/cp-steering-charge-sharing.md). It falls within the
  pulse itself, so it sets a static phase offset rather than a ripple.
- Idle leak: the sense divider and the CMFB's output devices draw vctl
  toward 0 at 0.27 uA (tt, vctl = 0.8 V) while en is high: a static phase
  offset of about 190 ps at the window's edge in lock.
- Hold: en low with up and dn pulsing (2 ns every 20 ns), 10 us from
  vctl = +0.8 V on hipq_lf.

### Trim at tt (vctl = 0)

TRIM_TABLE

### Known limits

LIMITS
