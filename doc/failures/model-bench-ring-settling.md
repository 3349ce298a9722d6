# Model bench: the fitted ring ran 0.11 % slow against a longer run

**Seen.** At tt, band 21 and vctl = +0.356 V (the fit's point for 800 MHz),
a 70 ns run of the ring with hipq_div on cdiv gave 800.88 MHz; the fit's
point, read over 8 cycles after 3 cycles of settling, said 800.00 MHz:
+0.11 % (ss_hot, band 28: +0.16 %; ff_cold, band 12: +0.06 %; model bench,
schematic, development runs). The loop bench's row on the fitted ring's
frequency (fit_freq) allows 0.1 %.

**Cause.** Not the divider's load, as first read: with the whole divider in
the fit's runs the difference stayed +0.110 %. The ring's frequency keeps
rising after its start: 800.16, 800.63 and 801.09 MHz after 3, 12 and 40
cycles of settling at the same point (tt, development run), with the
control driven through 5 kOhm or through 1 kOhm alike, so the slow part is
inside the ring, not its control drive.

**Fix.** The loop bench's ring points (about 25: N = 16's search, check and
chosen band) settle 40 cycles before their 8-cycle window and carry the
whole divider running at N = 16 on cdiv, as in the transistor loop. The
model bench's 128 points keep 3 cycles (40 would quadruple their cost past
its 8 minutes); its fit is about 0.1 % slow, which moves no model figure by
a visible amount, and the bench logs the difference at N = 16's lock point
at every corner. Open: the ring bench reads its bands the same way.

**Status (later).** The slow rise was the band bank's floating plates
(failure note "Loop: the ring keeps speeding up for microseconds after a
band is set"), gone with the ring's redesign. Since then a point read from
its own start matches a long run: 150-cycle runs at tt, vctl = 0, read
within 0.003 % (band 27) and 0.009 % (band 0) of their last 40 cycles over
every 8-cycle window from the third rising edge on (development runs,
2026-12-21). The fit reads every point 2 cycles after its kick (hipq.fit,
SETTLE) and the 40-cycle runs are gone from every bench.
