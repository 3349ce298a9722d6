# Split loop: a 9 ns open window read the divider's pattern, not the ring's frequency

**Seen.** With the correction dv = (800 MHz - f_open) / Kvco (tt, commit
c33a240, run of 2026-12-22 07:17) the open start read -271.4 ppm over 16 to
25 ns and moved the preset by +2.542 mV, and the ten-cycle run's open
cycles before the first pair (16 to 41 ns) still ran +51.8 ppm from
800 MHz, where the open reading and the control's move predicted +12.7.

**Cause.** Two things. The divider runs through the open part, and ck0
carries a phase pattern that repeats every 16 ring cycles: in 8 ns windows
of a 150 ns open run of the same deck (development run, 07:27) the least
squares frequency swung between -94 and -300 ppm with a 40 ns period, the
20 ns pattern seen through 8 ns windows. A least squares slope over 7
cycles (16 to 25 ns) reads a part of that pattern as frequency. And the
ring is still settling from its start: over whole fb periods its frequency
at the preset rose from -339 ppm (16 to 40 ns) to about -285 ppm after
50 ns, so a window that ends at 25 ns reads lower than one that ends at
the first pair.

**Fix.** Every open frequency reading now averages the span from each of
16 consecutive rising edges (hipq.split.open_frequency), so the starts
cover a whole fb period and the pattern cancels; the ring's last cycles
are read the same way (span_frequency). The ten-cycle deck pauses at
45 ns instead of 25 ns, the open start runs to that pause, and both read
from 16 ns, so the open start's window (16 to 45 ns) and the ten-cycle
run's (16 ns to its first pair, 46.5 to 66.5 ns) hold the same part of the
ring's settling. A synthetic record with a 2 ps pattern every 16 cycles
reads the same frequency as one without, within 20 Hz
(tests/test_split.py, test_measure_open_known_answer).
