# cp: a source-follower common-mode sense cannot reach the window's low end

**What failed.** The first plan for hipq_cp sensed (vcp + vcn)/2 with two
source followers (gates on vcp and vcn, so the filter sees no DC load) and
averaged their sources with poly resistors. A characterisation deck of the
kit's nfet_01v8_lvt (W 4 um, L 1 um, 3 uA, tt) put the follower's source at
-0.01 V for a 0.5 V gate: the follower is off at the bottom of the control
window (vcp or vcn = 0.5 V), and a pfet follower would need 1.75 V at the top
(1.3 V + 0.45 V) from a 1.71 V supply at ss_hot.

**Cause.** Each output swings 0.5 to 1.3 V at 1.8 V, within one threshold of
either rail, and the kit's lowest-threshold 1.8 V devices still need about
0.5 V of gate-source voltage. A differential-difference pair (gates only) keeps
its tail headroom but saturates at +-0.4 V per pair, so its common-mode gain
falls toward the window's edges.

**Fix.** The sense is a 2 MOhm + 2 MOhm divider of kit poly (xhigh_po, 0.35 um)
between vcp and vcn, as in the thesis "1.0 - 2.0 GHz Wideband PLL CMOS
Frequency Synthesizer", section 3.3.2, with resistors large enough that the
differential load is 0.2 uA at |vctl| = 0.8 V (0.7% of the pump). Its cost in
hold is removed separately (failure note "cp: the running CMFB drained the filter in hold").

**Since replaced:** the divider sense described here is gone; hipq_cp now senses the common mode at MOS gates (doc/pump.md, "CMFB, sensed at gates"; note "cp: the first gate-sensing CMFB held the common mode 15 to 40 mV off").
