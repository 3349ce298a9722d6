# cp: steering switches share charge at the window's edges

**What was seen.** benches/blocks/cp_pulse.sp at tt, vctl = -0.8 V: 20
cycles of up and dn together for 200 ps (the PFD's reset overlap in lock)
moved vctl as 154 ps of pump current a cycle would, toward vctl = 0. A 1 ns up
pulse counted as 1032 ps, a 1 ns dn pulse as 806 ps; at vctl = 0 both count as
993 ps. The long-pulse currents (cp_current.sp) match within 2.7% there, so
the error is a charge per switching event, not a current.

**Cause.** The minimum-length steering switches run at 29 uA with only 1.1 to
1.4 V of gate drive, so they act as cascodes: a source's drain node sits near
1.1 to 1.17 V when steered to the dump and whenever its output is below about
1.05 V, and follows the output (plus 0.1 V) above that; a sink's node sits
near 0.75 V likewise. An event whose output lies near the device's own rail
(dn at vctl = -0.8 V: the sink into vcp = 0.5 V, the source into
vcn = 1.3 V) swings the node by 0.25 to 0.3 V and pulls part of the drain's
junction and overlap charge from the output; one whose output lies far from
it (up there) hardly moves the node. Both push vctl toward 0.

**Fix, partial.** The four pump devices and their bias diodes went from one
finger to two, which halves the drain junctions: 127 ps a cycle at the edge,
0 at vctl = 0. The rest is the devices' overlap capacitance (their 2 um
length is kept for output resistance: the current-mismatch row needs it) and
the switches' own junctions. In lock it acts as a leak toward vctl = 0 that
the loop cancels with a static phase offset inside the same pulse, so it
adds little ripple. Per-side dump nodes driven from each output would remove
it, but a buffer whose input spans 0.5 to 1.3 V on a 1.71 V supply needs a
rail-to-rail input stage; that is left as an option if the loop bench's spur
asks for it.

**Since then:** with the L = 4 pump devices (twice the width at the steering nodes) the charge rose again: cp_pulse gives 183 ps at tt, 192 ps at ss_hot and 167 ps at ff_cold at vctl = -0.8 V, each at that corner's own current (doc/pump.md, cp_pulse); the per-side dump nodes remain the fix, not yet made.
