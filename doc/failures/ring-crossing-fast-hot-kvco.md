# hipq_ring (drawn): local Kvco/f at the fast and hot crossing

**Seen.** The ring bench on the extracted ring at ff_hot (ff, 1.71 V,
125 C, nominal R and C; run of 2026-12-21 16:42) read kvco_slope_min
0.0799 (band 31, +0.4 to +0.8 V) and kvco_slope_max 0.1208 (bands 10 to 15,
-0.4 to 0 V) against 0.08 to 0.12. Range (242.3 to 1153.7 MHz), overlap
(10.88 %), stalls, starts, Kvco/f at vctl = 0 (0.1039 to 0.1187) and the
control devices' overdrive (0.248 V) held. With low R and C at the same
transistors, supply and temperature (ff_hot_lowrc, run of 18:05) the least
local slope falls to 0.0673 (band 31, +0.4 to +0.8 V) and the greatest to
0.1055, over 289.4 to 1186.3 MHz.

**Cause.** The bands' spread of local slope (ring-kvco-band-dependence.md)
is about as wide here as at tt, and the whole spread sits higher: fast and
hot transistors give the V-to-I's MOS half of the standing current and the
control pfets more gain against the poly half (RS) and RB, so the control
moves a larger share of the legs' current. The middle bands' steepest
segment crosses 0.12 while band 31's top segment, where the legs near the
edge of saturation, stays at the floor. Both ends miss by under 1 % of the
row's value. Low R and C raise RB's and the standing current's poly share
against the control pfets' gain, so the whole spread falls and the top
band's top segment misses by 16 % (ring-crossing-passives-kvco.md).

**Fix.** Not made here: the ring's redesign keeps its Kvco/f at the
crossings as at the corners (HIPQ design review, T5). Until then the rows
kvco_slope_low and kvco_slope_high are missed at ff_hot, and
kvco_slope_low at ff_hot_lowrc.
