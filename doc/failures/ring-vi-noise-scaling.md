# Ring: the V-to-I's noise, and scaling it by three

**Seen.** The jitter bench at ss_hot on the redesigned ring (run of
2026-12-21, schematic; estimate) read rj_ps 13.30 against the row's 12
(the first cut: 8.47), the ring's L(1 MHz) -88.8 dBc/Hz: the V-to-I's
devices held 61 % of the ring's noise at 1 MHz (the legs' diode MPR 23.5 %,
MND 20.0 %, MNC 9.9 %, MNB 7.6 %).

**Fix.** Three times the V-to-I's current at the same legs' current: every
V-to-I device three times over and the diode MPR three times as wide, so
that the bias line sits where it did and each device's relative noise
power falls to a third. Jitter bench at ss_hot after it: rj_ps 9.81 (ring
L(1 MHz) -91.6 dBc/Hz).

**What went wrong on the way.**
- Widening the gates three times (W x 3) in place of three units moved
  the mirrors' ratios through their narrow-width thresholds (MNB at
  0.71 um, MCA and MCB at 0.42 um) and took Kvco/f past 0.12 at tt; three
  units of each (m = 3) keep the ratios.
- The standing resistor with m = 3 simulated as one resistor: the kit's
  xhigh poly is a subcircuit of behavioural resistors that the instance's
  m does not reach, so the standing current fell and Kvco/f rose to 0.17
  (ring bench at ss_hot). One resistor a third as long (2.43 um) came close
  but not exact (its end resistance does not scale; least local slope
  0.0783 at ff_cold); three separate resistors of the first length
  (7.7 um) reproduced the first sizing but for the greatest local slope at
  tt, 0.1201 (the diode, now one 60 um gate where three 20 um units would
  pass the count); 7.6 um puts it at 0.1196 (ring bench, schematic:
  0.0934 to 0.1196 at tt, 0.0844 to 0.1099 at ss_hot, 0.0810 to 0.1150 at
  ff_cold).

The ring has 149 devices after it (150 allowed).
