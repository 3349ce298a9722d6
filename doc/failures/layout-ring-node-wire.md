# Layout: the ring nodes carry twice the wire that was reckoned

**Seen.** The first drawn part of hipq_ring (layout/hipq_ring.tcl: both
delay cells, start stacks, four first buffers and bank bit 0's slice, first
cut's sizes; DRC clean, LVS matched against a test schematic of the part)
extracted by `signoff extract` (capacitance only) carries 16.5, 18.3, 18.9
and 17.1 fF of wiring on n1p, n1n, n2p and n2n, where the floorplan's
reckoning from the kit's per-um figures gave 9 fF and the schematic carried
8 fF. The core alone (bank slice left out) gives 13.4 to 15.5 fF. With the
two nodes of a cell on neighbouring metal2 tracks, each pair coupled by
5.2 fF. The part oscillating with its sp and sn fed by the first cut's
always-on devices and loaded by hipq_qbuf and the lane loads (tt, private
deck): 936.5 MHz extracted against 1440.7 MHz on its schematic with the
8 fF estimates (0.65) and 2034.8 MHz bare (0.46).

**Cause.** The reckoning counted one route per node. As drawn, each ring
node is a drain track in the middle channel, a gate track in each of the two
outer channels (the gates it drives lie in both cells and both rows: the
partner's latch, the start stacks, the other cell's inverter, its first
buffer), a 14 um metal3 vertical joining the three, and a 15 to 35 um metal4
bus to its MIM; and it runs beside three other ring nodes, two of them a
quarter cycle away and one (its partner) half a cycle away, whose coupling
counts twice in the switching.

**Fix.** A second placement: each pfet stands over the nfet that shares
its gate and drain, the gates joined across one middle gap and the drains by
a metal2 stub, the four nodes on metal3 tracks in that gap (a cell's two
nodes never side by side), sources out to tracks above and below. Its
extraction: 13.6 to 15.6 fF a node (803 um2 against 893), and the part runs
at 1024.8 MHz (bit 0 off), 0.71 of the schematic with the 8 fF estimates.
The schematic with the extracted totals as grounded capacitors runs at
1170.5 MHz: the coupling between nodes in opposite phase is worth about
5 fF more, and 18 to 20 fF a node grounded brackets the extracted part
(1059.2 and 1006.3 MHz): about 19 fF a node as a grounded equivalent for
the first cut's core and one bit. A bank of one staircase slice a bit would
stretch the metal4 buses to about 100 um, so the whole bank is drawn in
rows, one a node, its bus along the row (24 um). With that bank
(placeholder sizes: MIMs of 1 to 4 um, switches 0.42 x 2^k um, ties, bit
inverters, strength legs) the first cut's core extracts at 18.7 to 20.0 fF
a node; oscillating with its sp and sn fed by the first cut's always-on
devices (tt, private deck), it runs at 0.851, 0.794 and 0.731 of its
schematic with the 8 fF / 3 fF estimates at bands 0, 16 and 31 (374.9,
460.35, 518.5 MHz against 440.46, 579.73, 709.25). A core without start
stacks (inverters 4/2 um, latch halves 2/1 um, buffers 4/2 um), drawn the
same way in a private run, extracts at 8.6 to 9.4 fF a node before its
bank. Until the redesigned ring is drawn and its ratio measured, its wire
estimates should carry the measured figures (an estimate for that ring):
about 14 fF of wiring a node with a start-stack-free core and a bank in
rows, 17 to 18 fF as a grounded equivalent.
