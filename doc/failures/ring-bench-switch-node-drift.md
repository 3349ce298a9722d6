# Ring bench: the top bands read slow from a fresh start at every point

**Seen.** Shortening the ring bench's windows (2 cycles of settling, then
4 to 9 measured) moved the top bands' frequencies: band 31 at tt read 0.4 %
slow over its first 5 cycles and still 0.1 % slow after 15 cycles, while
band 0 settled within 2 cycles. A 20 ns run of band 31 at vctl = +0.8 V
showed each period shorter than the one before it, falling with a time
constant near 6 ns. The control node was not the cause: a control drive
twenty times stiffer gave the same tail.

**Cause.** A band capacitor whose bit is set is switched off: its nfet
switch is open and the switch node floats behind the MIM. At the operating
point the off nfet holds that node near 0 V; once the ring runs, the MIM
swings it below ground on every falling edge and the switch's drain
junction clamps it, pumping the node up to a running level over a few
nanoseconds. Its junction capacitance, in series with the MIM, falls as it
rises, so the ring speeds up as the nodes settle. The bands with the most
bits set (the top bands, where all of them float) have the longest tail.
The old bench (a fresh start at each of 224 points, 2 cycles of settling,
9 measured) read band 31 about 0.3 % slow for the same reason.

**Fix.** Each band runs as one transient: a fresh start from the
differential state at vctl = 0, DRIFT = 14 ns for the switch nodes to
settle, then the control stepped through the window and out to the rails,
each point held for a cycle and 1 ns (the control's drive, 0.14 kOhm of
kit poly onto 2 pF) before 4 cycles are measured. Against a reference run
of the same bands with 40 ns of settling and 12 measured cycles (tt,
bands 0, 15, 16, 23 and 31, all seven points), every point is within
0.16 % and every local slope within 0.0016 per V.
