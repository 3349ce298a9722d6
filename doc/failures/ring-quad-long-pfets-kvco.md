# Ring: larger inverter pfets with more leg current break Kvco/f

**Seen.** Two candidate sizings for quadrature, each against the
schematic's sizes (inverter pfets 4/0.15 um, legs 5.2 um a unit, RB
0.69 x 8.5 um), both schematic with wire estimates:

- Inverter pfets 8/0.3, inverter nfets 4/0.2, latch nfets 2/0.2, legs and
  their switches 1.6 times as wide, RB 0.69 x 5.3 um, plate switches half
  as wide. The quad bench read err_deg mean 2.55, sigma 0.97, mean + 3
  sigma 5.47 degrees over 13 mismatch samples at tt (the run was stopped
  at 13 of 30), against 9.21 over 30 for the schematic. The ring bench
  at ss_hot (311 s) missed three rows: Kvco/f at vctl = 0 fell steadily
  with the band, from 0.110 per V at band 0 to 0.066 at band 31
  (kvco_min 0.0657, least local slope 0.0588; at least 0.08), and the
  least overlap was 4.69 % (at least 5). The top band reached 1053 MHz.
- Inverter pfets 6/0.225, the same nfets and plate switches, legs 1.15
  times as wide, RB 0.69 x 7.4 um. The ring bench at ff_cold (459 s)
  missed Kvco/f the other way: 0.136 to 0.139 per V through the low and
  middle bands (kvco_max 0.1387, greatest slope 0.139; at most 0.12), and
  0.0769 at band 31's top segment. Band 2 ran at 353 MHz at vctl = 0
  against 420 before.

**Cause.** The inverter pfets' threshold sensitivity grows as their
overdrive falls, so they gain only by area at the same or a lower W/L,
and their gates load the ring nodes (8/0.3 alone made band 24 at tt 22 %
slower). The speed comes back only with more leg current through
pull-ups of the same strength: the pull-ups then need more overdrive, sp
rises, and the upper bands' legs lose headroom, so that their current,
and the frequency, follow vctl less (first case; the upper bands compress,
which also takes the overlap under 5 %). With less added current the
larger pull-up gates change the share of each period that the legs'
current sets, band by band, and Kvco/f moves out of its window at
ff_cold (second case).

**Fix.** Neither taken; the schematic keeps its sizes. The one change
that left the pfets and legs alone (nfets at L = 0.2, plate switches
halved) still lifted Kvco/f at tt to 0.1225 (doc/ring.md, Quadrature,
with the trade in full). Status: the quadrature
row stays open; the pfets' share needs a change to the cell (less
starving at the same current) or a correction after the ring, not a size.
