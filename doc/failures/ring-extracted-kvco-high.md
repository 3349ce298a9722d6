# Ring: the extracted ring's Kvco/f over 0.12

**Seen.** The models configuration's ring bench on the extracted ring (the
drawing with the V-to-I at three times its first current, 149 devices;
private configuration with the ring's layout key, runs of 2026-12-21
08:20) read the local Kvco/f at 0.1008 to 0.1262 at tt, 0.0882 to 0.1143
at ss_hot and 0.0925 to 0.1238 at ff_cold: the greatest over 0.12 at tt,
in the middle bands between vctl = 0 and +0.4 V. The same sizing on the
schematic with its wire estimates read 0.0934 to 0.1196 at tt.

**Cause.** The extraction puts about 33.5 fF of wiring on each ring node
against the 9 fF of the schematic's estimates (doc/failures/
layout-ring-wire-estimates.md). With more capacitance a node the rise
that the legs' current sets is a larger share of the period, against the
unstarved falls and the latches' fixed delays, so the frequency follows
the legs' current more closely and Kvco/f rises, most where the current
is largest. The fixed share through RB held band 0's weak end lowest
(0.0882 at ss_hot), so a plain cut in the V-to-I's gains left too little
room below: gains at 0.94 of theirs gave 0.0820 to 0.1187 over tt and
ss_hot.

**Fix.** Runs of the ring bench on the extracted netlist with its sizes
edited (exploration, not committed; build/coord/tune): RB 8.5 -> 17 um
raised Kvco/f in every band (0.0997 to 0.1273 at ss_hot, fmax 801 MHz),
so RB is a large share of the current even at the top; RB 10 um with the
V-to-I's gains at 0.91 gave 0.0852 to 0.1200 over tt and ss_hot, fmax
812.5 MHz at ss_hot; MPR 60 -> 57 um put 5 % more current in every leg
(fmax 828 MHz). RB 34 um stopped the ring bench at ss_hot (band 0 slower
than even its wide schedule allows), so that candidate was not read. Chosen: MNB 0.71 -> 0.625 um, MND 1.18 -> 1.04 um (gains
at 0.88, their ratio kept for the curvature), RB 10 um, MPR 57 um:
0.0927 to 0.1164 at tt, 0.0832 to 0.1042 at ss_hot, 0.0840 to 0.1143 at
ff_cold, fmax 825.9 MHz at ss_hot in the exploration. Schematic and
layout script changed together; the committed figures are the models
configuration's runs on the new drawing (doc/ring.md, Results).
