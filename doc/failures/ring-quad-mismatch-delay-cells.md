# Ring: the quadrature error is the delay cells' threshold mismatch, the inverter pfets' above all

**Seen.** The quad bench (30 mismatch samples at tt, schematic) on the
redesigned ring as first committed read err_deg mean 3.91, sigma 1.77,
mean + 3 sigma 9.21 degrees at the lane loads, 8.77 at the ring's outputs,
against the row's 5 (the first cut's ring 8.22; the earlier note on the
redesign's first schematic, 9.23).

**Cause.** A sensitivity run (a scratch deck of the quad bench's circuit
at tt with mismatch off, +10 mV at the gate of one ring device a run,
weighted by the kit's own threshold spread per device) puts 56 % of the
variance on the four inverter pfets (4/0.15, 7.6 mV, about 2.2 degrees of
spacing per 10 mV: they pull up from the starved node sp at little
overdrive), 22 % on the inverter nfets (3/0.15, 8.4 mV: the kit's nfets
spread 1.67 times their area's share at that size), 8.5 % each on the
latch pfets and nfets, 4.4 % on the first buffers and 0.4 % on the start
stacks. The linear model from these figures gives 8.70 degrees at the
ring's outputs against the bench's 8.77. The table is in doc/ring.md,
Quadrature.

**Fix.** Not found in sizes. Inverter nfets 4/0.2 and latch nfets 2/0.2
(the same W/L, where the kit's nfets match better: 5.4 and 8.6 mV against
8.4 and 14.1), their speed paid back by halving the plate switches, whose
drain junctions sit on the ring nodes at the top bands, gave on the quad
bench mean 3.63, sigma 1.49, mean + 3 sigma 8.11 degrees (7.68 at the
ring's outputs; qbuf's change 2.23), with the ring rows met at ss_hot and
ff_cold, but at tt Kvco/f reached 0.1225 per V in the middle bands
(at most 0.12), so it is not in the schematic. The pfets' share is not
reached by sizes within the range, Kvco and power rows
(doc/failures/ring-quad-long-pfets-kvco.md; doc/ring.md, Quadrature).
Status: open; the next step is a change to the cell (less starving of the
pull-ups at the same current) or a correction after the ring.
