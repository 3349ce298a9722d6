# hipq_ring (redesign): the common-mode state held at the slow bands

**Seen.** The redesigned ring (pull-ups starved from sp, no start devices)
started from the ring bench's common-mode state (cell 1 high on both sides,
cell 2 low on both, 1 mV apart) at band 31 on tt, but held it at band 0 on
tt and at every band on ss_hot (scratch transients of the schematic with its
wire estimates, hipq_qbuf and the lane loads, 30 ns each). Three start
devices that were tried did not serve:

- the first cut's stack (two nfets from each node to vss, gated by the node
  and its partner), at 0.42/0.15 up to 3/0.15: ss_hot band 0 still held
  (cell 1 at 0.92 V, cell 2 at 0.10 V), and 3 um stacks slowed band 31 by
  18 %;
- two pfets from vdda on each node, gated by the node and its partner (on
  while a cell is low on both sides): they lifted the low cell into a new
  stuck state, all four nodes near 0.4 to 0.7 V, with no edge at tt;
- two nfets on each node gated by the other cell's two first-buffer
  outputs: the ring settled at its symmetric point (every node at 0.47 V at
  tt band 0), where all four buffer outputs are high, so the stacks stayed
  on and held the nodes low: a stuck state made by the start devices.

**Cause.** Starving the pull-ups leaves the latch little gain in the
common-mode state: the high cell's nodes are held by the inverter pfets in
triode from sp, a low impedance against the latch nfets. At band 0 and at
ss_hot the legs' current is smallest and the state is most stable.

**Fix.** Three series nfets on each ring node: the top one gated by the
node's partner, the two below by the other cell's two first-buffer outputs
(qp and qn for cell 1's nodes, ip and in for cell 2's). They conduct only
while the other cell is low on both sides and the partner is high: in the
common-mode state they are a cross-coupled pull-down, which lowers the cell
and adds latch gain, and at the ring's symmetric point (nodes below the
nfet threshold) they are off. In oscillation the other cell's buffer
outputs are both high only at that cell's crossing, when the stack can only
pull an already low node to vss. With the partner-gated device at 2/0.15
(the others 1/0.15) ss_hot band 0 starts at 7.9 ns (period 5.2 ns) and
band 31 at 5.3 ns; with 1 um it took 17 ns at band 0, and with the lower
two at 0.6 um band 31 held. The stacks cost the top band about 10 to 14 %
of its frequency (junctions and gates on the nodes and buffer outputs),
which the range keeps: see doc/ring.md.
