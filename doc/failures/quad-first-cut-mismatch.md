# Quadrature: the first-cut ring misses its row under mismatch

**Seen.** The quad bench (benches/quad.py, schematic with wire estimates,
hipq_ring as of the commit that moved its wire estimates out of the
schematic, with hipq_qbuf, the divider's clock input and the lane loads, at
800 MHz) over 30 mismatch samples at tt (`signoff sim ... quad --corner tt
--samples 30 -j 1`): err_deg 1.14 to 7.89 degrees a sample, mean 3.51, sigma
1.57, mean + 3 sigma 8.22 degrees against the row's 5. Without mismatch the
same bench gives 0.35 degrees. Each of the four signed spacings spreads
with sigma 2.6 to 2.8 degrees about a mean within 0.8 degrees of zero: the
error is random, not a skew. The HIPQ design review, L1, had 7.3 degrees
from 10 samples of a shorter deck.

**Cause.** The ring's latch, first buffers and start stacks are
minimum-size devices (0.8 to 3.2 um wide, 0.15 um long), whose threshold
mismatch moves each crossing by picoseconds; at 800 MHz one degree is
3.5 ps. hipq_qbuf alone adds 2.81 degrees at mean + 3 sigma of 20 samples
(benches/blocks/qbuf_mm.sp), inside its 3.5 degree share, so the ring and
its first buffers carry most of the rest; the bench's quad_ring_err_deg
(the same figure at the ring's outputs ip, qp, in, qn) and
quad_qbuf_err_deg (what qbuf and the loads change) split the two per
sample.

**Fix.** In the ring, not the bench (HIPQ design review, L1; HIPQ
architecture, budgets): latch and first-buffer devices sized for matching
(sigma goes as 1/sqrt(WL)), start stacks kept out of the crossing. The row
stays listed until a redesigned ring meets it on this bench. Status: open
in the ring.
