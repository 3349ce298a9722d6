# cp: the hold bench timed the first cut's CMFB and could not finish on the new one

**What failed.** benches/blocks/cp_hold.sp, run 1 (en high, pump idle, the
common mode started 150 mV low at vctl = +0.8 V), read the common mode at 6 and
10 us and the time it took to come within 10 mV, over a 10 us transient. That
window had been set for the first cut's CMFB (2.5 uA a side, settled in 3.7 to
6.7 us). On the gate-sensing CMFB the 10 mV crossing comes at 19.8 to 22.0 us
(tt, ss_hot and ff_cold, schematic), so within 10 us the `when` measure never
fires. A failed measure that later lines use voids the run: the deck could
give no figure at any corner. Its header also still described the 2 MOhm
sense divider, which no longer exists.

**Cause.** The new CMFB is class A with 0.21 uA a side (chosen for the leak:
failure note "cp: the CMFB's own output devices leaked 30 nA across vctl at
ss_hot"), so the common mode slews at most 0.21 uA / 27 pF, about 8 mV/us:
150 mV takes about 20 us. The deck's times were not revised with the circuit.

**Fix.** Run 1 now lasts 80 us (20 ns steps at most: nothing switches) and
prints the error at 20, 40 and 80 us, its largest value after 1 us, the
10 mV crossing and vctl's drift over the first 40 us; the header describes
the gate sense. All three corners now give every figure (doc/pump.md,
cp_hold). Run 2 (hold) was unchanged.
