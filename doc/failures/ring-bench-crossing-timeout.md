# Ring bench and pfd_phase: time-outs at the crossings on a busy machine

**Seen.** The ring bench at ff_highrc (`signoff sim benches/corners.toml
ring --corner ff_highrc`, 2026-12-21 17:15) gave no value: its command had
not finished after the bench's 24 minutes. The first runs at
ss_cold_highrc and ff_hot_lowrc (then in a private corners file, now in
benches/corners.toml) stopped the same way. A rerun at ff_highrc
with patience 2 (48 minutes) stopped again in its start checks, after a
sweep of 2290 s for 222 points. The same bench had taken 709 to 1268 s at
ss_cold, ff_hot and ss_lowrc that afternoon. Later, on a busier machine,
the pfd_phase deck stopped at its 5 minutes at ss_cold_highrc (19:10); it
had taken 104 to 128 s at the seven corners and crossings earlier that
afternoon and 300 s at ff_hot_lowrc beside it, and its rerun with
patience 4 took 374 s.

**Cause.** The machine was shared (load 5 to 8 on 8 cores, every process
at one thread), and each ngspice process ran well below CI's speed: the
div bench took 240 s at ff_cold against 61 s in CI's clean-clone run, the
bank bench 137 s against 27 s. The fast and cold runs were the slowest of
all (ff_highrc's sweep wrote 206,000 time points against ss_cold's
178,000, in 3.3 times its time). Nothing in the bench failed. The ring
bench's 24 minutes are sized for CI's corners (7.2 to 11.4 minutes a
corner in three clean-clone CI runs).

**Fix.** The crossings run outside CI, so the reruns took a private
corners file with `patience = 2` or `4`, which includes
benches/corners.toml and changes nothing in the project. The benches and
their minutes are unchanged. A crossing that ever joins CI needs its own
wall time measured first on a machine that runs nothing else.
