# logic: a band end 2.5 % past the target fails the check on a count's rounding

**Seen.** After the longer wait before the check's counts
(model-found-check-preset-settling), the corner case on the model bench's
tt fit still ended in CAL_FAIL for band 31's top, 2.5 % inside, at N = 10
(fref 137.9 MHz) and N = 16 (86.2 MHz). A debug print of the check's counts
(a copy of hipq_seq, not committed) showed lo 58, hi 65 on band 31 at
N = 10, the same count in both checks: the presets had settled (model,
single 175 ns tie pole). The model bench's runs of 2026-12-21 on the drawn
ring's fits counted 4, 4 and 0 such failures at tt, ss_hot and ff_cold
(band 0's low end and band 31's top at N = 10 and 16). HIPQ design review,
T1, found the same at 800 MHz itself: at ss_hot N = 16 can only use band
31, which counts 65.7 of 64 at the tie, so about one window phase in four
reads 65 and ends in CAL_FAIL.

**Cause.** The check passes on hi >= 66 (ceil of 1.02 x 64). A band whose
top reaches 1.025 x the target counts 65.6 on average over 64 ref cycles,
and 65 or 66 by the phase of the window; 65 asks for a move up, and at band
31 there is no code to move to, so the sequencer ended in CAL_FAIL. A count
c only proves a ratio above (c - 1)/64: 66 proves 1.56 %, not 2 %, and a
band with 2.5 % of reach can read either way. The 2 % margin is there to
choose the better of two neighbouring bands; at the bank's ends there is no
neighbour to choose.

**Fix.** At code 0 or 31, when the move the check would make runs off the
bank, the code closes the loop if its two counts bracket W (low count at
most 64, high count at least 64), whether the search or the check's one move
brought it there. LOCKING's time-out (400 cycles, then one more search, then
CAL_FAIL) judges a band that still cannot hold the target. An end code whose
counts do not bracket W is CAL_FAIL as before (rtl/hipq_seq.sv, doc/logic.md,
Check). hipq.loopgain mirrors the rule, and the model bench counts every N
whose calibration can still end in CAL_FAIL at some window phase under
logic_failures at its corner. Tests: the unit bench's cases at both ends
(rtl/tb/seq_tb.sv, 10b), the logic bench's end_top_short_margin_locks,
end_bottom_short_margin_locks, cal_fail_just_above_band_top and
cal_fail_just_below_band_bottom, and tests/test_loopgain.py. The corner
case's band-end targets stay in the model bench unchanged; their results
after the fix are in doc/logic.md (What was run).
