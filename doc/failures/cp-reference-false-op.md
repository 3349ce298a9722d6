# cp: the V/R reference found a false operating point at ss_hot

**What failed.** benches/blocks/cp_current.sp at ss_hot, with hipq_bias
feeding the pump, read nonsense (6 mW from vdda, "currents" of -170 to
+190 uA). The operating point from which the transient starts had
vfb = -918 V, the reference amplifier's output vpr at 0 V and its pfets
fully on; the same deck at tt, and the same cell at ss_hot with a different
bias stand-in, found the right point (vfb = vdda/2).

**Cause.** Nothing in the reference loop bounds vfb from below: it meets only
the pfet's drain, the amplifier's gate and Rref. The kit's xhigh_po model
scales its body resistance by 1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2) with
bp2 < 0, which turns negative for hundreds of volts across the resistor, so
the operating-point solver can settle on a state with the amplifier railed
and a negative resistor. Silicon has no such state, but every bench that
starts from an operating point (the loop bench too) could land there.

**Fix.** A minimum nfet (0.42/1 um) from vfb to vss with its gate on vss:
off in use (Vgs = 0, Vds = vdda/2), it conducts once vfb falls below about
-0.5 V, so the solver has one operating point. The same deck now finds
vfb = 0.855 V and 90 uA from vdda at ss_hot.
