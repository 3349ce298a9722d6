# Ring: a scratch V-to-I deck read Kvco/f low through the wrong control RC

**Seen.** The first scratch decks for the V-to-I candidate of the fourth
quadrature attempt read the present ring's bottom segment at ss_hot at
0.063 per V, against the ring bench's 0.0837.

**Cause.** Their control pins were copied from the ring_drift deck (about
3.4 kOhm onto 2 pF), whose slow settling leaves a point short of its
control after a step; the ring bench drives vcp and vcn through 0.14 kOhm
(res_high_po_5p73, l = 1.15).

**Fix.** The decks took the ring bench's pins; every figure of that
candidate (doc/failures/ring-vi-control-overdrive-thresholds.md) comes
from the fixed decks. The ring_drift deck itself holds each point for a
whole 60 ns run from its operating point, not after a step.
