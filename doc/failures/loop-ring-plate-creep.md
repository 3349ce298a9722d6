# Loop: the ring keeps speeding up for microseconds after a band is set

**Seen.** The transistor loop run at tt (hipq.tloop, schematic, band 21,
preset +0.3453 V) settled its control 19.1 mV below the preset, and its
phase error at the PFD was still creeping at the end (+15.6 ps over the last
20 reference cycles). A ring-only deck at the same band and control (ring,
qbuf, divider held, lane loads; control driven at exactly vdda/2 +- vctl/2)
showed why: with the control fixed, ck0 ran -313 ppm at 16 ns after the
start, +485 ppm at 96 ns, +1026 ppm at 336 ns and +1243 ppm at 576 ns, and
was still rising by about 30 ppm every 40 ns.

**Cause.** The band bank's MIM capacitors hang from the ring nodes to an
nfet switch to vss (hipq_ring, XCM*/XMK*). With a bit set the switch is off
and the capacitor's bottom plate floats. The ring's swing couples through
the MIM and drives the plate below vss every cycle (to -0.69 V at the
start); the off switch then conducts from its drain side and pumps charge
onto the plate, which climbs slowly (c1p_0 at band 21: mean -0.115 V at the
start, +0.057 V at 280 ns, minimum -0.69 V rising to -0.38 V). The charge a
cycle falls as the plate rises, so the climb is slow and nearly logarithmic:
each floating plate loads its node less and less, and the band's frequency
rises for microseconds. The start's frequency (the first cut's loop bench's ring runs
measure 30 to 60 ns after the start) is therefore already about 1200 ppm (12 mV
of vctl at 0.10 per volt) below the same ring at 576 ns, and still falling
behind; and in the loop the creep is a slowly
decaying frequency ramp that the type-II loop tracks with a slowly decaying
phase error: the tail of HIPQ design review, L10. The same drift follows
every band change of the search and check on the chip.

**Fix.** For the ring (its own cell, not this bench's): keep off-bit plates
at a defined level, e.g. a weak pfet from each plate to vdda gated by the
bit, so that the plate sits at vdda with the switch reverse-biased and the
coupled swing never reaches a junction; then recheck the bands. For the loop
run meanwhile: it measures the frequency the loop starts from in its own run
(f_open, the last 32 ns before closing) rather than trusting the ring-only
figure, and its fixed length (2.0 us after closing) covers the settling that
the creep slows. Status: fixed in the ring's redesign (doc/ring.md), by
another means than the pfet above: an nfet from each plate to its own ring
node, gated by the bit, so that a removed capacitor has both plates on its
node and carries no charge. In the loop bench at 3.0 us (runs of
2026-12-21, doc/loop.md) the fitted ring's frequency at the settled control
then matched the locked transistors within 0.016 / 0.043 / 0.041 % at tt /
ss_hot / ff_cold, and the model agreed within 7.6 / 8.7 / 4.8 %.
