# model: the harness's N was lost in the logic's reset

**Seen.** Cold starts at N = 10 and N = 13 gave exactly N = 16's figures
(band 21, 800 MHz).

**Cause.** The harness wrote NDIV on the first reference edge after releasing
por_n. The logic releases its ref-domain reset through a two-flop
synchroniser, so that write fell while the register block was still reset,
and NDIV kept its reset value, 16.

**Fix.** The harness waits for the state BIAS (STATUS reads it once the
sequencer runs) before it writes NDIV or the band override, and an assertion
fails when BIAS does not come within 20 reference cycles of por_n. N = 10
then locked on band 11, N = 13 on band 17.
