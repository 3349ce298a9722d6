# CI past 45 minutes with the ring_drift row added

**Seen.** The clean-clone run of e896c7b (2026-12-22 21:08, /work/ci15,
empty HOME, nothing else simulating) was green but took 2782 s, past the
45-minute cap: pytest 104 s; signoff/hipq.toml 2660 s (spec 2532 s,
faults 126 s); signoff/hipq_ring.toml 335 s beside it. The run of 79cdc82
before it took 2339 s (spec 2128 s).

**Cause.** The spec phase's longest path is the ring bench at ff_cold,
which signoff starts only when three of the first eight benches end (the
locked rows' order puts the loop, flow, jitter and model benches first):
at 21:25:51, 912 s in, when the flow bench ended. It then ran 1620 s
(1253 s in the run of 79cdc82) with eight to ten simulations beside it:
the new ring_drift row (599 s of one core from 21:35) added one, and the
machine ran the other ring corners 25 to 30 % slower than in that run
(tt 1323 s against 1019, ss_hot 1136 against 891).

**Fix.** `make signoff` runs signoff/hipq.toml with three benches more
than there are cores (`-j` JOBS + 3), so that the ring bench's three
corners start at once with the first eight instead of after them; its
`minutes` rose from 48 to 60 and the model bench's from 60 to 72. The run
of 3b67f80 (2120 s) took the ring bench at ff_cold 1828 s, 0.51 of its 60
minutes, so its minutes rose again to 64, and the ring_drift deck (599 s
at most) got 24 of its own: every bench at least twice its wall time. The next clean-clone run's times are in doc/integration.md
(CI's time).
