# Split loop: the settling run's first pair at the PFD was the wrong one

**Seen.** The first settling run (tt, band 27 at +0.2577 V from the loop
bench's fit, 0.5 us after the close, 100 ps largest step; run of
2026-12-21, 16:44) read its first fb - ref at the PFD as -19.0 ns, where
1 ns was placed, and its loop then slipped through a cycle before it
settled.

**Cause.** en rose 0.3 ns after the ref edge before the intended pair, as
the logic's CLOSE and hipq.tloop do. In the transistor loop the divider is
held in reset until the close, so no fb edge comes between that ref edge and
the pair. The behavioural divider (XSPICE d_fdiv) has no reset and runs all
through: its edge 1 ns after that ref edge (the placed phase error) reached
the PFD after en had risen, and the PFD took it with the next ref edge as its
first pair.

**Fix.** The settling run raises en 0.3 ns after the later of the two edges
before the pair (the ref edge and the fb edge one period before), so the
pair is the first thing the PFD sees; the ten-cycle run, whose divider runs
from 1 ns, does the same. The rerun (same deck, 2.2 us; run of 16:47) read
+1000.4 ps at the first pair.
