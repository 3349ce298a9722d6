# CI: the ring bench's minutes under twice its wall time on a slower machine

**Seen.** The clean-clone run of 8d12399 (2026-12-23 09:09, 8 cores of an
Intel Xeon 2.0 GHz machine of this kind, empty HOME, nothing else
simulating) was green in 2584 s, but the ring bench at ff_cold ran 2025 s
(first to last file of its run folder), 0.53 of its 64 minutes. Every
other bench stayed under half its minutes (the model bench at ff_cold
1866 s of 72 minutes, the flow 1297 s of 50).

**Cause.** The benches were the same as in the run of 19783ae (2150 s on an
AMD EPYC machine), and so were their figures; this machine ran each of
them slower (signoff/hipq.toml 2416 s against 2044). The ring bench's
minutes had been set at twice its time on the faster machine.

**Fix.** The ring bench's `minutes` rose from 64 to 72, 2.1 times its
2025 s. In the clean-clone run of 6ecfd5c on the same machine it took
1888 s, 0.44 of them. Each bench's time in both runs is in
doc/integration.md (CI's time).
