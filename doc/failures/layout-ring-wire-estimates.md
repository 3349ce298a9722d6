# Layout: the ring's wire estimates are a quarter of its extraction

**Seen.** The drawn ring (layout/hipq_ring.tcl, 129 devices) runs at 0.90,
0.85 and 0.75 of its schematic with the estimates of
cells/hipq_ring_wires.spice at bands 0, 16 and 31 (vctl = 0, tt; 0.89 to
0.91, 0.84 to 0.87 and 0.75 to 0.76 at ss_hot and ff_cold), loaded as the
drawn bench loads it (private runs; table in layout/README.md).

**Cause.** The estimates carry 9 fF a ring node, 4 fF on sp and 1 to 3 fF
on the plates; the extraction gives 33.5 to 33.7 fF a node with its
couplings (about 10 to vss, 10 to its own five plates, 4.3 to its
partner, 2.5 to 2.9 to the output beside it), 80.5 fF on sp (the legs'
83 um strips run beside vdda, vbp and xp_4) and 2 to 10.5 fF on the
plates. The top band loses most: with every plate on the node through MT,
none of the node's wiring is shared with a band capacitor.

**Fix.** In the schematic's estimates (the ring's designer's file): the
extraction lumped onto its nets, couplings among them kept, brings the
schematic within 2.7 to 5.7 % of the extracted ring at tt (under it); no
grounded-only figure fits all bands. The drawn ring meets drawn_fmax
(822.99 MHz at ss_hot against 800): a resize of the core is to be checked
on the drawn bench, not on the schematic with today's estimates.
