# Jitter bench: the estimate used another loop than the rows judge

**Seen.** HIPQ design review, T6: the jitter bench shaped the ring's and
the pump's noise with the loop values' filter (29.5 kOhm, 26 pF and
0.87 pF a side), while the model's rows use the filter fitted at the corner
(33.89 kOhm, 29.16 pF and 0.980 pF at ss_hot), and it chose its band with
a frequency check at +-0.8 V, while the logic counts at the pre ties'
levels (+-0.7567 V at ss_hot). The bench's run at ss_hot on 2026-12-21
16:29 (ring extracted, estimate) gave rj 10.00 ps with a unity gain of
0.97 MHz.

**Cause.** The bench was written from the loop values before the model's
fit measured the filter at each corner, and its check was a frequency
bracket standing for the logic's counts. The filter's poly resistor and
MIM capacitors move with the corner (15 % more R and 12 % more C1 at
ss_hot), so the loop gain and the share of the ring's noise that the loop
removes move with them. A check at +-0.8 V reads band 31 at 824.4 MHz where
the logic counts it at 822.05 MHz (65.8 counts in 64); with the check
before the end code's close, that band would end in CAL_FAIL at about one
window phase in four.

**Fix.** The bench fits the corner's filter as the model bench does
(hipq.fit.measure_filter), reads the ties' levels from an operating point
of bias, pump and filter with en low, and counts the ring's frequency at
those levels as hipq_seq does, over every window phase
(hipq.jitter.check_codes); every band that calibration can close on is
estimated and the worst is printed. Run at ss_hot on 2026-12-21 16:43:
band 31 at every window phase, unity gain 1.09 MHz, rj 9.47 ps (estimate,
ring extracted); the ring's L(1 MHz) is unchanged at -92.4 dBc/Hz.
