# Ring V-to-I: a fully starved ring turns current into frequency less and less as it runs faster

**Seen.** A test ring made from the first cut's netlist with its source
network replaced by pfet strength legs (inverters' nfet sources on vss,
their pfet sources and the latch pfets on sp, sp fed only by a base leg and
five switched bit legs mirrored from one V-to-I node; build/h_vi/ring_g.spice)
was swept at bands 0, 16 and 31 (schematic, hipq_qbuf and the lane loads,
control held 30 ns a point). The V-to-I's relative current gain was 0.083 to
0.088 per volt at all three corners (DC), yet the ring's local Kvco/f was
0.063 to 0.070 at band 0 on ss_hot (144 MHz) and 0.023 to 0.029 at band 31
on ff_cold (2.99 GHz): the ratio d ln f / d ln I fell from 0.82 to 0.30 as
the frequency rose, across bands and across corners. Starving both sides
(nfet legs on sn too) gave 0.78 to 0.50 at tt, no better.

These runs had no wire estimates on the test ring (see
ring-vi-test-ring-wire-estimates.md); with them (ring_w, the chosen
V-to-I) band 31 still reads 0.074 to 0.124 at tt, 0.132 to 0.163 at
ss_hot and 0.042 to 0.074 at ff_cold.

**Cause.** sp carries the legs' drain capacitance and the inverters'
sources: it is a reservoir, so the ring runs as a ring supplied by the
voltage of sp, not by a current. The legs set sp where the ring's charge a
cycle (C x swing x f) equals their current; a faster ring needs a higher sp,
and the fixed parts of each delay (the unstarved pull-downs, the latch's
regeneration, the first buffers) take a larger share. With a standing
current that follows beta (2.65 x from ss_hot to ff_cold for nfet lvt), one
band's frequency moves 3.9 x over the corners, so the ratio moves with it.

**Fix.** Not found in this work. A V-to-I cannot hold Kvco/f when the ring's
own ratio moves 2 x at one band over the corners. Bit legs on a second V-to-I
output with a larger control share (c5a) lift the fast bands at tt (0.075 to
0.144 over bands 0, 16, 31) but not the corner spread (ff_cold band 31
0.042 to 0.087). A standing current that follows beta less (a diode stack
across the supply, build/h_vi/vi_c8.spice) pulled ss_hot and ff_cold
together (0.068 to 0.162 over both) but put the nfet-pfet skew into the
gain (sf 0.140 to 0.262, fs folding) and tripled the noise. The direction left: keep the ring's strength from
rail-gated devices as the first cut does (its frequency spread over corners
is 1.8 x, not 3.9 x) and add V-to-I-driven control legs whose gain is
linear over the window (build/h_vi/findings.md, hybrid).
