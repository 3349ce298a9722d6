# hipq_ring (redesign): the V-to-I's standing current and the corners

**Seen.** With the standing current of the V-to-I from MOS alone (an nfet
with its gate at vdda), the legs' reference moved 2.6 x between ss_hot and
ff_cold (27.7 to 72.6 uA; scratch dc sweeps of the V-to-I), and the ring's
band 0 with it: 230 MHz at ss_hot against 630 MHz at ff_cold, so that band
0 at ff_cold sat far above the 450 MHz that the range needs. With a poly
resistor alone the reference moved only 1.46 x, but the control's share
then moved the other way: 0.079 (ss_hot) to 0.102 (ff_cold) per 0.8 V, as
the control pfets' gain follows the MOS corner and the resistor does not.

**Cause.** The starved ring's frequency follows the legs' current; the
control's relative gain is the control devices' transconductance over the
standing current. MOS against MOS keeps the ratio and lets the current
swing; poly keeps the current and lets the ratio swing.

**Fix.** Half of each: an nfet lvt in triode (MNS 1/6, gate at vdda) and a
xhigh poly resistor (RS 0.35 x 7.7 um) in parallel. The reference then
moves 2.1 x over the corners and the control's share 0.113 to 0.123 per
0.8 V (ss_hot to ff_cold), and the bands' centres 1.6 x (ff_cold over tt)
and 0.76 x (ss_hot over tt) at band 0.
