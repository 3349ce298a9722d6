# Ring: the split, scaled delay cell took Kvco/f out of its window

**Seen.** The fourth quadrature attempt's ring (each cell's pull-ups on their
own source node with their own legs, the cell scaled by 3; drawn, 147
devices) read, extracted, in the ring bench (runs of 2026-12-22 20:27 to
20:50): local Kvco/f 0.0959 to 0.1425 at tt, 0.0902 to 0.1236 at ss_hot,
0.0930 to 0.1491 at ff_cold, against 0.08 to 0.12 (the third drawing: 0.0925
to 0.1172, 0.0836 to 0.1048, 0.0836 to 0.1141). Its quadrature met the row
(3.91 and 4.89 degrees on two draws).

**Cause.** Each cell's rising edge draws only on its own legs and source
node, so the rises, which the legs' current sets, take a larger share of the
period against the unstarved falls and the latches' fixed delays, and the
frequency follows the current more closely: most in the middle bands, where
neither RB's uncontrolled share (low bands) nor the legs' headroom (top
bands) holds it down. The band-to-band ratio of the local slopes went from
1.27 to 1.49 at tt, and 1.65 over the three corners against the window's 1.5.

**Fix.** Not found. Scratch retunes on the schematic with the drawing's
wiring (V-to-I gains at 0.80 to 0.85, legs and MPR 1.5 times as wide, RB 1.5
times as long, a 0.5 or 1 pF MIM on each cell's source node) left the ratio
at 1.45 or more (doc/ring.md, Quadrature, Fourth attempt). The design was
not adopted; it is kept as doc/ring-fourth-attempt.patch.
