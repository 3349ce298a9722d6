# hipq_ring: held in the common-mode state at the fast bands

**Seen.** With the first complete band bank (latch 1.6/0.8 um against
inverters 3.2/1.6 um, no start devices), the ring bench's common-mode start
(cell 1's outputs both high, cell 2's both low, 1 mV apart, then released)
left ck0 flat at band 31 on tt: the state held. Lower bands started. A
stand-in load instead of hipq_qbuf hid it at vctl = 0 and showed it only at
vctl = +1.8 V.

**Cause.** A two-stage ring has an even number of inversions for a
common-mode signal, so "cell 1 high on both sides, cell 2 low on both" holds
itself. In that state each output sits where its inverter's pull-up fights
its latch pull-down. Whether the latch's differential gain there exceeds one
depends on the inverter-to-latch strength ratio; the band bank raises the
inverters' strength fourfold, so at the top bands the common-mode point rose
close to the rail, where the latch's gain is low and the state is stable.
A stronger latch fixes it too, but slows every band and costs power.

**Fix.** A start stack on each of the four ring nodes: two series 0.42/0.15
nfets, the upper gated by the partner node, the lower by the node itself.
It conducts only while both nodes of a cell are high, which in oscillation
happens only briefly at the crossing, and pulls the common-mode level down
into the latch's high-gain region, so the state cannot hold. The stacks are
alike on all four nodes (either cell may be the high one), so they load
the phases equally. The ring bench now starts every band from the
common-mode state; the top band runs about 5 % slower.
