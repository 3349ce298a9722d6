# Model bench: the leak that matters in lock is the idle current, not the hold

**Seen.** The pump deck held hipq_cp's outputs at vctl = -0.8 and +0.8 V
(kit poly from sources) and read the net current across vctl. With en low
(the pump held) it is +5.6 / -5.6 pA at tt; with en high and no up or dn
pulse it is +289 / -287 nA (tt), +251 / -262 nA (ss_hot) (model bench,
schematic, development runs). The model (model/hipq_cp_m.sv) applies the
fit's `leak` lines with en high, as the static offset in lock, and a
separate `hold_leak` with en low.

**Cause.** In hold the pump opens its CMFB sense; with en high the first
cut's 2 x 2 MOhm resistive sense leaks across vctl (HIPQ design review, L2).
Reading the leak in hold alone would have given the model a pump that
leaks 50,000 times less than the circuit in lock.

**Fix.** The fit's `leak` lines are the idle current with en high at
-0.8, 0 and +0.8 V; `hold_leak` is the larger of the two hold readings.
Both go to the bench's log at every corner. The pump's gate-sensed CMFB
(architecture, Blocks) should bring the en-high figure under 20 nA; the
model bench reads it from whatever cell is in the tree.

A later run at ff_cold, with the pump as revised in the tree, read
+0.013 / -0.117 nA with en high (model bench, schematic).
