# CI: past 45 minutes with the split loop in place

**Seen.** A clean-clone `.ci/run` of commit 4f820f7 (2026-12-21 20:50,
empty HOME, 8 cores of a 2.0 GHz machine of this kind, nothing else
simulating) ran pytest in 244 s and signoff/hipq.toml's spec phase in
2481 s; its faults phase had started when the session running it ended, so
the run's end was not seen. Already at that point it was past the 45
minutes that CI must stay under. Wall times of the spec phase's benches
(from their run folders):

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| model | 1823 s (ring fit 1130 s for 122 points) | 1571 s | 1688 s |
| ring | 1003 s | 1125 s | 1797 s (sweep 1525 s for 222 points) |
| loop (split) | 621 s | 572 s | 796 s |
| jitter | | 953 s | |
| quad | 62 to 149 s a sample, 30 samples | | |
| div | 228 s | 232 s | 222 s |
| bank | 111 s | 103 s | 124 s |
| logic | 672 s (its fit 438 s) | | |
| pump | 78 s | | |

The ring bench at ff_cold started only when a loop bench freed a core (10
minutes in) and ended last, 40 minutes in; the logic bench, which the
watch fault runs again after the spec phase, took 11 minutes. The same
benches took about half these times in the clean-clone runs of the morning
(ring 503 / 432 / 637 s, model 528 / 508 / 614 s, quad at most 48 s a
sample, logic 319 s), made on a faster machine of the same kind: the
architecture's note (HIPQ architecture, Changes after the third review)
gives the slowest machine of the kind about half the speed.

**Cause.** The work, not one bench: about 17,000 core-seconds of ngspice
at eight at once, where each run goes about 1.8 times slower than alone
(eight copies of one ring point: 13.0 s each against 7.25 s alone). The
model's ring points were each a transient of their own from a kick (3
cycles of settling and 9 measured, widened 1.25 times), 9.3 s a point
under load against the ring bench's 3.4 s for points stepped within one
transient a band; each quad sample ran seven ngspice processes, the last
39 cycles at 6.25 ps steps for a standard error of 0.0006 deg; pytest ran
on one core; the drawn ring's configuration ran after the models one
instead of beside it.

**Fix.** What was cut is in the HIPQ review table (doc/design_review.rst,
T3 and R10), and CI's time after it in doc/integration.md (CI's time).
