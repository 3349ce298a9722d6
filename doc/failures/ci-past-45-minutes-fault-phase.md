# CI: past 45 minutes again, the fault phase rerunning the logic bench

**Seen.** The clean-clone `.ci/run` of commit 35691b6 (2026-12-22 14:59,
empty HOME, 8 cores of a 2.0 GHz machine of this kind, nothing else
simulating; the first with the ten cycles' open start and the model's tie
deck) ended green but took 2820 s, 120 s past the 45 minutes that CI must
stay under: pytest 84 s, signoff/hipq.toml 2706 s (spec phase 2292 s,
faults 414 s), signoff/hipq_ring.toml 307 s beside it. The clone was made
in /tmp, so signoff found no ../shared/lock and its lock check read N/A;
signoff/hipq.toml ended SIGNOFF OPEN with quadrature its one failed row
(listed) and signoff/hipq_ring.toml SIGNOFF PASS. Wall times of the spec
phase's benches (from their run folders; tt / ss_hot / ff_cold):

| bench | 35691b6 | bc4a08c (for comparison) |
|---|---|---|
| loop (split) | 975 / 782 / 1038 s | 763 / 658 / 872 s |
| model | 1175 / 1266 / 1366 s | 1109 / 1081 / 1080 s |
| ring | 1203 / 1030 / 1315 s | 1044 / 839 / 1169 s |
| jitter, ss_hot | 1180 s | 1066 s |
| flow, tt | 901 s | 912 s |
| logic, tt | 561 s | 508 s |
| div | 203 / 219 / 156 s | 161 / 166 / 175 s |
| bank | 59 / 60 / 105 s | 58 / 82 / 74 s |
| pump, tt | 70 s | 57 s |

**Cause.** Two parts. The longest path of the spec phase is the ring bench
at ff_cold, which starts when the third of the first eight benches ends
(here loop at tt, 976 s in) and ended the phase at 2291 s; the loop benches
grew by the open start (69 s at tt) and the ten cycles' later pause, and
every bench ran 5 to 20 % slower than in the run of bc4a08c, the ring bench
too, which did not change. Then the fault phase, which runs after the spec
phase, reran the whole logic bench under the watch's fault (its fits 188 s
and its case 220 s on a machine with five idle cores): 414 s of one core.

**Fix.** The watch's fault is aimed at a short row, as the plan asks of
every fault (HIPQ architecture, CI's time): the row seq_bench, the logic's
unit bench (rtl/tb/run.py) on the patched RTL and on the netlist that make
synth rebuilt from it, which catches the fault at fb = 23 and 25 MHz in
about 100 s (`signoff run --only faults` of the working tree). The logic
bench's watch case still runs in every spec phase. CI's time after the
change: doc/integration.md (CI's time).
