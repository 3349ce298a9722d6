# Quadrature: the first cut's spacings creep with its floating band plates

**Seen.** One mismatch sample of the quad bench (seed 1, tt, band 22,
vctl = -0.0591 V, schematic), its measurement deck rerun alone with only
the settling time before the 40 measured cycles changed: err_deg 3.269
after 20 ns, 3.256 after 40 ns, 3.246 after 60 ns, 3.230 after 120 ns and
3.202 after 400 ns (the last at 100 steps a cycle, which reads 0.001
degrees above 200). The frequency climbs with it: 800.66, 800.85, 800.97,
801.20 and 801.44 MHz. A 3 us run of the same deck at 30 ps steps showed
bit 1's off plate (c1p_1) rising from 0.05 V at 10 ns to 0.22 V at 2.9 us,
still climbing, and ck0 from 799.5 to 801.5 MHz.

**Cause.** The band bank's off-bit MIM plates float and are pumped up by
the ring's swing for microseconds (doc/failures/loop-ring-plate-creep.md);
the load on each ring node changes with them, and so, slightly, do the
spacings. No run of a few tens of ns reaches the state the loop runs in,
and a run long enough to settle (several us at 200 steps a cycle) would
take minutes a sample.

**Fix.** The bench measures 20 ns after the start (SETTLE), past the
plates' first fast part (about 6 ns time constant), and says so; on the
first cut the figure it reads sits about 0.07 degrees above the one 400 ns
later for that sample, under 1 % of the mean + 3 sigma. The ring's redesign
ties each off plate to its node's level: on its first schematic (seed 1,
tt, band 24) settling 120 ns in place of 20 ns moves err_deg by 0.0002
degrees and the frequency by under 1 ppm, so the bench's reading there is
the settled one. Status: fixed by the redesigned ring.
