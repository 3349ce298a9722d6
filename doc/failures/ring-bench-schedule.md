# Ring bench: a fixed step schedule that a slipped band bank outran

**Seen.** The ring bench sets each point's longest step and run length from
an estimate of the band's frequency. With 1.3 of margin either way, the
band-bank fault (bit 3's capacitors switched by bit 4) made the bench stop
with an error instead of a figure: bands 16 to 23 ran about 30 % faster
than their estimate (too few steps a cycle), and band 15's common-mode
start ran too slowly for 8 cycles in its window. The first ff_cold run
stopped the same way: the fast corner runs 1.5 x tt, not the 1.3 that the
schedule assumed. A bench that stops is no catch of a fault.

**Cause.** A fixed schedule holds only for designs near the one it was fitted
to; a slip in the band bank moves bands by a third, and corner factors were
guessed before the corners had run.

**Fix.** The corner factors are the measured ones (0.66 at ss_hot, 1.5 at
ff_cold), and the schedule holds from 1/1.5 to 1.6 x its estimate, which
costs about a fifth more run time. A point outside that range still stops
the bench with its name and frequency, never a silent figure.
