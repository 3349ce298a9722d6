# hipq_ring: Kvco/f falls at both ends of the control window

**Seen.** The ring bench's local slopes (Kvco/f on each 0.4 V segment of
the window, divided by the segment's mean frequency), runs of this revision
on the schematic: the least is 0.0603 per V at tt, 0.0561 at ss_hot, 0.0642
at ff_cold and 0.0479 at sf, against the 0.08 to 0.12 that the loop's gain
budget needs over the whole window (HIPQ architecture, Loop; HIPQ design
review, L5). The readings at vctl = 0 (from +-0.4 V) stay inside 0.086 to
0.112, which is why the first rows did not see it. Two places fall short:
-0.8 to -0.4 V in the low bands (band 0: 0.060 at tt, 0.056 at ss_hot) and
+0.4 to +0.8 V in the top bands (band 31: 0.068 at tt, 0.064 at ff_cold).
The greatest local slope, 0.116 at band 16 on -0.4 to 0 V, is inside 0.12
at the three corners (0.121 at sf).

**Cause.** At vctl = -0.8 V the lvt control devices (MPT on vcn, MNT on vcp)
sit near 0.5 V of gate drive against thresholds of 0.42 to 0.45 V: they
leave strong inversion and their added strength flattens, so the frequency
stops following the control. At the top bands near +0.8 V the added
strength is large against the inverters' own resistance and the latch, and
each more volt buys less. A narrower window cannot give the reach that
ss_hot's 7 % steps need with 5 % overlap (HIPQ design review, P4).

**Fix.** Not made here: the ring's circuit stays as it is until its
redesign with the layout, which puts a V-to-I stage between vctl and the
strength devices and prints each control device's least overdrive (at
least 0.15 V). The ring bench now prints kvco_slope_min and
kvco_slope_max over every band and the whole window, and the row
kvco_slope_low stands unmet until the redesign meets it.

**Status.** Fixed in the ring's redesign: a V-to-I stage drives pfet
current legs, whose relative control is the same in every band, and the
control pfets keep at least 0.25 V of overdrive at the window's ends; the
ring bench's least local slope is in doc/ring.md (Results).
