# model: the pump's rail cut chattered with the filter's publication (a hang)

**Seen.** The logic bench stopped advancing at 11.93 us of the reference-loss
case in LOCKING: Icarus looped for ever at one time step. In that case the
reference stops at LOCKING's first edge, the PFD holds dn until the watch
flags (about 200 ns), and each side of the filter takes I x R = 0.84 V at once
plus the ramp, so vcp reached the pump's 0.15 V headroom.

**Cause.** `hipq_cp_m` stopped a side's sink when its output was within
0.15 V of vss, and `hipq_lf_m` publishes each node at the middle of its next
step (v + v' dt / 2). With the sink on, the published vcp was 0.1499 V, so the
pump cut the current; with it cut, the slope vanished and the published vcp
was 0.1502 V, so the pump restored it: a zero-delay loop between the two
models.

**Fix.** Each of the four cuts (each side, each rail) now holds until its
node is 10 mV back inside (`HYST`), far beyond one publication step
(`DV_TOL` = 0.4 mV of vctl). The case then ran to its end (LOCKING, 16 return
phases, PASS).
