# hipq_ring (redesign): Kvco/f falling with the band in a starved ring

**Seen.** With the V-to-I stage scaling all the pull-up legs alike (one
reference, the same relative control at every band), scratch runs of the
candidate ring at tt read the local Kvco/f of band 0 at 0.105 to 0.128 per
V, of band 16 at 0.091 to 0.112 and of band 31 at 0.076 to 0.101: band 31
about 0.8 of band 0, and its top segment (+0.4 to +0.8 V) the least. With
pfet legs that were not saturated (sp within 0.2 to 0.3 V of vdda) band 31
read 0.02 to 0.03 against band 0's 0.05: the legs then hardly set the
current.

**Cause.** Only the rises are starved; the falls (nfets straight to vss)
take a fixed time. The more current a band's legs give, the smaller the
rises' share of the period, and the less a relative change of the current
moves the frequency. At the top of the window the legs also approach the
edge of saturation (sp rises with the current).

**Fix.** Four things together, each measured on the candidate: the legs'
reference at about 0.2 V of overdrive (MPR 20/0.5, legs 5.2 um a unit), so
that they stay saturated with sp up to about 1.5 V; the inverter nfets
strong (3/0.15, latch nfets 1.5/0.15), so the falls take less of the
period; an uncontrolled poly resistor RB from vdda to sp, a larger share of
the low bands' current than of the top bands', so that the low bands see
less of the control; and a convex V-to-I (the vcn path's gain 1.66 x the vcp
path's), so the legs' current rises near exponentially over the window. The
band-to-band ratio of the least local slopes went to about 0.9 at tt (the
ring bench's runs are in doc/ring.md).
