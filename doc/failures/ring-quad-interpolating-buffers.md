# Ring: first buffers that average adjacent phases gained little

**Seen.** The fourth quadrature attempt's candidate (d): each output (ip,
qp, in, qn) driven by two inverters with tied outputs, their inputs two ring
nodes 90 degrees apart (ip from n1n and n2p, qp from n2p and n1p, in from
n1p and n2n, qn from n2n and n1n), the four present first buffers kept
small (1/0.5 um pfet, 0.5/0.5 um nfet) for the start stacks' gates; 147
devices. The quad bench, 30 samples at tt, schematic with the ring nodes'
wire estimates at 33.5 fF (the drawn ring's extracted figure), read err_deg
at mean + 3 sigma 7.85 degrees with interpolator halves 2/0.15 and 1/0.15
um, 6.24 with 4/0.15 and 2/0.15, 7.36 with 2/0.3 and 1/0.3, against 8.38
for the present ring on the same bench. CI's 30 samples of the drawn ring
had predicted about 4.1 degrees for an ideal average (adjacent spacings
correlate at -0.46: each edge's timing error is its own). The 6.24 version
took band 31 at ss_hot, +0.8 V, from 796 to 721 MHz and added about 0.8 mW
of crowbar current. A second version (d2), whose interpolators read the
small start inverters' outputs, read 9.01 degrees.

**Cause.** hipq_qbuf has four inversions, so the loads' rising edges come
from the outputs' rising edges, which an inverting interpolator makes from
the ring nodes' falls. Those are the fast edges (about 250 ps at 800 MHz
against 450 ps rises, 90 degrees being 310 to 330 ps), so the two halves
barely overlap and the output's crossing moves with the halves' relative
strength; the halves' own threshold spread then adds about 1.6 degrees rms
(estimate from the runs), and the slow, partial-swing interpolated edges
(200 ps from 20 to 80 %, low level 0.07 V) doubled qbuf's share (0.62 to
1.3-1.4 degrees rms per spacing). In d2 the start inverters sharpened the
rises into fast falls, and each output followed one input.

**Fix.** Not adopted. Averaging the slow rises needs one more inversion a
phase (155 devices, over the 150) and larger interpolators; qbuf's share
alone would then use most of the 4-degree aim. The fourth attempt took the
delay cell's split source and scaling instead (doc/ring.md, Fourth attempt).
Decks and netlists were scratch, not committed.
