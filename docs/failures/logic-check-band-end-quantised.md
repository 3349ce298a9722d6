# logic: a band end 2.5 % past the target fails the check on a count's rounding

**Seen.** After the longer wait before the check's counts
(model-found-check-preset-settling), the corner case on the model bench's
tt fit still ended in CAL_FAIL for band 31's top, 2.5 % inside, at N = 10
(fref 137.9 MHz) and N = 16 (86.2 MHz). A debug print of the check's counts
(a copy of hipq_seq, not committed) showed lo 58, hi 65 on band 31 at
N = 10, the same count in both checks: the presets had settled (model,
single 175 ns tie pole).

**Cause.** The check passes on hi >= 66 (ceil of 1.02 x 64). A band whose
top reaches 1.025 x the target counts 65.6 on average over 64 ref cycles,
and 65 or 66 by the phase of the window; 65 fails, and at band 31 there is
no code to move to. A count c only proves a ratio above (c - 1)/64: 66
proves 1.56 %, not 2 %, and a band with 2.5 % of reach can read either way.
docs/logic.md (Check) names this band of 1.6 % around the 2 % line; the
harness's band-end target sits inside it.

**Fix.** Not made: not a settling fault, and the thresholds are the check's
design (HIPQ design review, R1). Two ways, each with its cost: a longer
check window (W = 128 halves the count's step, about 2.6 us more a cold
start, over the budget with the check's move) or thresholds read with the
count's rounding in view. Listed as a miss of the corner case until then.
