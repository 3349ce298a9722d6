# Ring: a current source for each ring node starved the edges

**Seen.** The fourth quadrature attempt's candidate (a2): each ring node's
pull-ups (its inverter pfet and latch pfet) drawing from their own node,
fed by one long lvt pfet source (40/1 um), biased from the band bank's
legs through an nfet diode, an nfet mirror and a pfet diode (138 devices).
On the schematic with the drawn ring's node wiring (33.5 fF a node) band 27
ran at 326 MHz at tt against 761 MHz for the present ring, for 1.9 mW; a
130 fF MIM on each source node lifted it only to 348 MHz. Fed much harder
(legs at 0.4, sources 80/1 at 1:4), the sources fell into triode with about
0.12 V across them: quadrature 5.42 degrees at mean + 3 sigma (30 samples,
against 8.36 for the present ring on the same bench), band 31 at ss_hot
862 MHz at +0.8 V, but about 1 mW more ring power, and band 0 at ff_cold,
-0.8 V did not oscillate within 24 ns.

**Cause.** With one source a node, each rising edge gets only that
source's current, not the charge that the shared node sp holds for
whichever edge comes next, so the edges are current-limited and slow and
the latch fights them longer: each side took about 460 fC a cycle against
263 fC with sp. The triode variant worked because it is no longer a
current source but a supply node about 0.2 V higher than sp, which raises
the inverter pfets' overdrive as they switch.

**Fix.** Not adopted. The split per cell (a1: each cell's pull-ups on their
own node, sp1 and sp2, with their own legs) keeps a shared reservoir for
each cell's edges: 5.94 degrees on the same bench, with the tuning curve and
the start checked (scratch runs), and with the whole cell scaled by 3 it
became the fourth attempt (doc/ring.md, Fourth attempt).
