# logic: en rose again for an instant after stuck

**Seen.** Around the real-number model (benches/sv, a run with a synthetic
tt fit of this folder's own making, case logic, reference loss in LOCKED),
the harness's assertion "en rose on ref edge 613, rstn last rose on edge 432"
fired: when stuck rose, en fell, rose again and fell, all in one instant.
With stuck made to fall in the same instant en falls (rtl/tb/seq_tb.sv, as a
PFD that clears at once), the simulator looped without advancing time.

**Cause.** en was gated by `stuck | lor | hold`. The PFD clears stuck as soon
as en falls; the hold flop, set by stuck, takes its set-to-output delay (in
the simulator, the flop's update comes after the gate's). In between, stuck
was low and hold not yet high, so en rose again: a glitch that re-enables the
PFD and the pump. In silicon, the PFD's clear (a few gate delays) can beat
the flop's set-to-output (about 0.3 to 0.5 ns), so the glitch is real.

**Fix.** The gate reads the hold alone: `en = en_q & ~hold`,
`arm = arm_q & ~hold`. en cannot fall before the hold is set, so stuck lasts
until the set has taken, and en falls once, one set-to-output delay after
stuck or lor (still no ref edge needed). The sequence bench now drives stuck
with no delay and checks that en never rises except with rstn; the model
harness's assertion no longer fires.
