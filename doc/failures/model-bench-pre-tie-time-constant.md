# Model bench: the pre ties' time constant read 20 times too fast

**Seen.** The fit's first `pre_tau_s` was the time for vctl to reach 63 % of
a step from pre 11 (-0.8 V) to pre 10 (+0.8 V), hipq_cp driving hipq_lf with
en low: 9.6 ns at tt (model bench, schematic, development run). The same
record reaches 90 % only after 562 ns and still moves 0.9 us later. A model
tie with a 9.6 ns pole settles in 50 ns; the circuit's vctl is still about
10 % of its step away when the search starts counting, 8 reference cycles
(160 ns) after the tie.

**Cause.** The ties pull vcp and vcn directly, so C2 (0.89 pF) follows in
nanoseconds, but C1 (26 pF) charges through R (29.5 kOhm) and the tie's own
resistance: a second time constant near (R + R_tie) C1, 0.92 us at tt and
1.18 us at ss_hot. One time constant cannot hold both; the 63 % point
describes the fast one only.

**Fix.** `pre_tau_s` is now the area above the normalised step (the run's
part plus the tail's remainder, the tail fitted as one exponential from
three points over the run's last microsecond): the single pole with the same
integrated error, which is what a counting window sees. 175 ns at tt,
231 ns at ss_hot. The 63 % and 90 % times and the tail's time constant go to
the bench's log. A model that carries the filter's two nodes would need the
tie's resistance instead; the fit file has no entry for it yet.

**Later.** The ties now drive C1's nodes as well, and the fit gives the
model the ties' resistances (`pre_r_ohm`, `pre_rz_ohm`, `pre_rl_ohm`), so the
model solves both nodes under a tie; `pre_tau_s` stays in the file as the
area-equivalent pole and is not used (doc/failures/cp-pre-ties-c1-through-r.md).
