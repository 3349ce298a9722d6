# Layout: the drawn ring's own quadrature error

**Seen.** The first full drawing of hipq_ring (layout/hipq_ring.tcl: gap
lines ip in qp qn n1p n2p n1n n2n, start stacks in columns of their own)
passed DRC, LVS and the drawn bench (841.6 MHz at ss_hot), but the quad
bench on its extracted netlist, with no mismatch, read 3.0 deg at tt
(spacings -0.08, -3.01, +2.87, +0.22 deg) where the schematic reads 0.001
(private configuration: signoff/hipq.toml with the ring's `layout`,
`signoff sim ... quad --corner tt --samples 0`).

**Cause.** The four nodes and four outputs did not see the same wiring.
Rerunning the quad bench on edited copies of the extraction: with no
wiring capacitance 0.002 deg; with every coupling between the nodes and
outputs turned into grounded capacitance 1.24 deg; with every coupling
grounded 1.36 deg. So about 1.8 deg came from unequal couplings between
the gap lines (each line had different neighbours: n1p ran beside qn, n2n
beside nothing), and the rest from unequal totals (30.9 to 32.7 fF a node):
the cell-1 nodes' lines ran 9 um further than cell 2's, the outer bank
rows' turns 9.7 um longer than the inner rows', and the start stacks'
drain and gate stubs rose from the N row to lines at different heights.

**Fix.** Gap lines in the order vss, n1p ip in n1n, vss, n2p qn qp n2n,
vss: a quarter cycle maps each node's and output's neighbours onto the
next one's (upside down). Each start stack's top device beside its latch
half, joined to it in the N row (no stub in the gap); the stacks' lower
gate straps all up to the top shield; the node lines and the output lines
each cut to one common span; the inner rows' turns carried on past their
rows to the outer ones' length. That left 1.16 deg at tt (node totals
33.37 to 33.63 fF), with in and qn early: the two halves are each other
upside down, and the N row below is not the P row above, so in and qn
came out 0.5 fF lighter than ip and qp. 1.5 fF added to in and qn in the
extracted netlist gave 0.20 deg; drawn (a metal4 riser and a 5 um metal3
strip each, mirror images under the ptap rail and over the ntap rail,
1.6 fF) the quad bench with no mismatch reads 0.25 deg at tt, 0.19 at
ss_hot and 0.34 at ff_cold, and drawn_fmax is 822.99 MHz at ss_hot (the
first drawing's 841.6). On the way: shields and the new order with the
stacks in their own columns read 0.92 deg at 807 MHz; shields between
every pair of lines (17 lines) gave 744 MHz and was dropped.
