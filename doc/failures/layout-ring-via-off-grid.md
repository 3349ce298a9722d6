# Layout: a drain via off the 5 nm grid lost its metal1 enclosure

**Seen.** The first drawing of the fourth quadrature attempt's ring
(layout/hipq_ring.tcl with the V-to-I's units drawn as single gates) had one
Magic DRC error, via.5a (metal1 enclosure of via1 too short), at MNB's drain
via near (-24.2, 10.8) um; the KLayout deck agreed.

**Cause.** MNB became one gate 1.875 um wide. The script centres a lone
transistor's drain via on its diffusion, at half its width (0.9375 um), which
lies off the kit's 0.005 um grid; Magic snapped the via and its metal1 pad
apart, leaving the pad short of the enclosure on one side.

**Fix.** A GRID procedure rounds a lone transistor's drain-via y to 0.01 um
before the via and its pad are drawn. DRC is clean in both decks and LVS
matches (signoff/hipq_ring.toml, runs of 2026-12-22 20:20 to 20:26).
