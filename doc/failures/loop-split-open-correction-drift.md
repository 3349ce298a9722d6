# Split loop: the open start's correction took out a drift that the ten cycles repeat

**Seen.** The first loop bench with the open start (tt, commit 606b43d, run
of 2026-12-22 07:03) read the transistor ring at -321.1 ppm from 800 MHz at
the preset and moved the preset by +3.007 mV. The ten-cycle run's own open
cycles before the first pair then ran +56.9 ppm from 800 MHz, a sixth of
the offset it was meant to remove, but of the other sign.

**Cause.** The correction was dv = (800 MHz - f_open) / Kvco +
(vctl_open - preset): it took the ring to 800 MHz at the preset, as if the
control's move in the open deck were a start-up transient that would be
gone by the close. In the open run (16 to 25 ns) the control sat 0.46 mV
above the preset, and in the ten-cycle run's open window (16 to 45 ns)
0.58 mV above the corrected preset: the open deck repeats the move rather
than losing it. At 85.44 MHz/V those 0.58 mV are +62 ppm, which is the
residual that was read within 5 ppm.

**Fix.** dv = (800 MHz - f_open) / Kvco, with Kvco the band table's slope at
the open run's mean control (hipq.split.measure_open): the ring's frequency
in the same deck, with its control's own move in it, is what the ten cycles
start from. The rerun's figures are in doc/loop.md, Results.
