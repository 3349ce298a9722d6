# Ring decks: one MIM with mult = 4 stood for four lanes

**Seen.** `benches/blocks/ring_power.sp` and `benches/blocks/ring_drift.sp`
loaded each phase with one `sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
mult=4`, meant as the four 200 fF lane loads. The power figure they gave,
"hipq_qbuf with the lane loads 7.26 mW" at tt and 800 MHz, sat below the
loads' own C V^2 f of 8.5 mW, which no buffer can do (HIPQ design review,
L7).

**Cause.** The kit's MIM subcircuit takes w and l; its `mult` enters only
the mismatch term (`sqrt(wc*lc*mult)`), not the capacitance. One instance is
200 fF whatever its mult, so each phase carried a quarter of its load. The
ring bench and the Python benches were right: they place four instances
through `hipq/benchlib.py`.

**Fix.** Four instances on every phase in both decks, as in
`benches/blocks/qbuf_*.sp`; the decks rerun and the notes corrected
(doc/ring.md, "Power near 800 MHz"). `tests/test_lane_loads.py` reads every
deck under benches/, flattened through its own subcircuits, and the
benches' lane-load helper, and fails unless each of hipq_qbuf's four phase
outputs carries exactly four 200 fF units of kit MIM (m counts, mult does
not); its own cases show that one instance with mult = 4, three instances,
wrong-sized units or a missing phase fail.
