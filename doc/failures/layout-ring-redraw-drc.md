# Layout: the redrawn ring's first DRC run (notches, lone metal3, a clash)

**Seen.** The first run of the redrawn layout/hipq_ring.tcl (the whole
129-device ring) matched its schematic in LVS at once, and failed DRC
(`signoff run` of the ring's analog configuration, `--only drc,lvs`): 520
met1.2 errors in Magic (90 m1.2 in KLayout) in every bank cell and bit
inverter, 66 met3.6 (22 m3.6) at every via stack from metal1 to metal4,
and 16 met2.2 (2 m2.2) in the channel under the legs.

**Cause.** Three slips. The short metal1 straps between two devices' drains
(a bank cell's plate strap, a bit inverter's output) were drawn 0.23 um
tall under a via1 pad 0.32 um tall: the pad's ends left notches under
0.14 um beside the wide devices' drain strips. A via stack (via1, via2,
via3) leaves a metal3 piece of its own, and the 0.4 um pad under via3 has
0.16 um2, under met3.6's 0.24. And the channel's metal2 verticals come
from two sides (the bank's bn_k lines from below, the legs' gate and sp
lines from above) at x positions set apart: bit 1's line and bit 2's
switch gate came 0.12 um apart.

**Fix.** Straps as tall as the via pads they carry; via3's metal3 pad
0.4 x 0.62 um where it stands alone (kept 0.4 square where it sits on a
0.7 um-pitch metal3 line, else m3.2 fails there); the legs' block slides
right from its first x until none of its channel verticals comes within
0.6 um of the bank's (3.5 um here). Magic's full rules and the kit's
KLayout deck then report no error, and LVS matches.

A later change (each start stack's top device joined to its latch half in
the N row) met the same kind of notch: the metal2 jog from the stack's
drain to the latch's drain stub, 0.14 um wide, ended beside the stub's
via1 pad (met2.1, met2.2 in Magic; m2.1, m2.2 in KLayout). Drawn as tall
and as wide as the via pads it joins, it passes.
