# cp: the CMFB's own output devices leaked 30 nA across vctl at ss_hot

**What failed.** With the sense at gates (no divider), the pump still leaked
-30 nA at vctl = +0.8 V at ss_hot (11.5 nA at tt and ff_cold) with 0.5 uA
CMFB sources and sinks of L = 20 on each output (scratch leak deck,
schematic).

**Cause.** At the window's edge the source on the high output has 0.45 V
across it and its twin on the low output 1.25 V; the sinks the reverse. Each
device's current moves about 6 % over that 0.8 V at 125 C even at L = 20,
and both shifts push vctl toward 0: the leak is about 0.06 x the CMFB's
standing current.

**Fix.** The standing current went to 0.21 uA a side (leak 3.1 to 3.6 nA at
all three corners, cp_leak.sp). The cost is the common-mode slew: a class-A
stage moves the common mode by at most its standing current, so a 150 mV
error takes about 20 us to clear (the first cut, 2.5 uA, took 5 to 7 us).
Presets set the common mode exactly, so only a start without presets waits
for it.
