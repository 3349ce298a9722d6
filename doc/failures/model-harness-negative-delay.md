# model: a reference return in the past hung the logic bench

**Seen.** The logic bench ran for 21 minutes of CPU and printed nothing after
ref_loss_APPLY; run alone, ref_loss_CAL_FAIL never ended.

**Cause.** That case runs its reference at 95.4 MHz (a target 8 % above the
top band). The bench waited 2 us after stopping the reference and then asked
for a return 2 us after the last edge, rounded down to whole periods plus
the phase: a time already past. `ref_return` added one period only, still in
the past, and `#(negative)` in Icarus waits for an enormous time, so the
reference never came back and the bench never ended.

**Fix.** `ref_return` adds periods until the return lies ahead of the
present time; ref_loss_CAL_FAIL then ran in 3 s and the whole logic bench in
97 s.
