# pfd: up-led and dn-led reset pulses differed by 22 ps

**Seen.** With one series pfet stack (ub above db) pulling the reset node
rst0 up, the reset pulse was 22 ps shorter when up led (fb late) than when
dn led, at every corner: 196-227 ps at tt, and at ff_cold 148.7 ps, under the
150 ps floor, while ss_hot already reached 289 ps. The wide timer showed the
same effect: thresholds of 0.47 ns (up-led) against 0.43 ns (dn-led) at tt.

**Cause.** A series stack's middle node is charged when the top device is on
and the bottom one off. When up leads, ub falls first, the middle node
charges to the supply, and db's fall then only has rst0 to charge; when dn
leads, the middle node sits at rst0's level and both must be charged through
two devices. In the wide timer, the precharge stack's middle node (3 fF of
wire and two drains) joined the timing node only when flop U fired first.

**Fix.** A mirrored second pull-up stack (db above ub) in the reset gate,
2 um devices in both (4 devices became 6; the dynamic flops lost their two
keepers by putting the clock device on top of the evaluate stack, so the
count stayed at 77). In the wide timer, minimum (0.42 um) precharge pfets
and a larger timing capacitor (3.5/1 um nfet gate) with a shorter resistor.
The two signs now agree within 1 ps (tt) and the reset pulse spans 203-227,
255-288 and 158-178 ps at tt, ss_hot and ff_cold.
