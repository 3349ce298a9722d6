# Ring bench: the overdrive misread on an extracted ring

**Seen.** The ring bench run on the drawn ring's extraction (a private
configuration with the ring's `layout`, tt and ss_hot, 2026-12-21) printed
ctl_vov_min_v = -0.43 V (tt) and -0.32 V (ss_hot), constant over bands and
control, for the legs' diode MPR; on the schematic the same device read
0.17 to 0.19 V.

**Cause.** Magic's extraction names a device's drain and source as it finds
them: it wrote the diode as `vdda vbp vbp vdda` (drain vdda, source vbp),
so ngspice's vgs, taken from the named source, was 0. ngspice folds the
device type into vgs and vds, so a named source that acts as the drain
shows as vds < 0. A first fix keyed on the polarity (pfet, vds > 0) read
the wrong sign for the same reason and gave -0.024 V for the base leg.

**Fix.** hipq.ringmath.overdrive takes Vgs - Vds (= Vgd) whenever ngspice
reports vds < 0, for either polarity; build_op echoes vds beside vgs and
vth; tests/test_ring_op.py holds a swapped pfet diode and a swapped nfet.
After it the extracted ring read 0.187 V at ff_cold.
