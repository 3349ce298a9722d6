# Pump: the middle tap's gates were too weak at ss, -40 C

**Seen.** At the slow and cold crossing (ss, 1.71 V, -40 C) a change of pre
from 11 to 01 left vctl 97 mV off its level after 0.16 us and still 12 mV
off at 0.64 us, where the check starts counting; the 10 and 11 ties were
0.013 mV off there (cp_pre, ss_cold, 2026-12-21, schematic). At tt and
ss_hot the same change settles in under 50 ns.

**Cause.** The 01 tie sits at vdda/2 = 0.855 V. There a standard nfet's gate
is 0.855 V above its source and a pfet's 0.855 V below, and at ss and
-40 C, with the nfet's body effect, each keeps about 0.1 V of overdrive:
the gates' resistance rose to several kOhm, a time constant near 0.2 us
on C1.

**Fix.** The four nfets of the middle tap (two at the outputs, two at C1)
are lvt. At ss_cold the change to 01 is now 0.045 mV off at 0.16 us. The
lvt devices leak more when off: at fast and hot (ff, 1.71 V, 125 C) the
leak across vctl with en high reads 6.4 nA at the window's ends (was
5.3 nA) against 20 nA, and 2.1 nA with en low (cp_leak, ff_hot).
