# Quad bench: at 100 steps a period, straight-line edges moved err_deg by up to 0.015 degrees

**Seen.** Halving the measurement run's step (1/100 of a period in place of
1/200, 11 cycles after 14 ns) while the edges were still read on straight
lines between samples: seed 6 read 2.8591 degrees against 2.8446 with the
bench's 200 steps (+0.0145), and seed 2's spacings swung by ±0.03 degrees
from cycle to cycle with a period of about five cycles, the standard error
0.0082 degrees against 0.0009 (`signoff sim signoff/hipq.toml quad --corner
tt --samples 2`, 2026-12-21, and seed 6's measurement deck rerun at 100
steps; tt, the drawn ring extracted).

**Cause.** The crossing of vdd/2 is read between two samples 12.5 ps apart
on an edge that bends across them; a straight line's error grows with the
square of the step. Where a period is close to a whole number of steps
(seed 6: 99.995 steps) each edge meets the grid at the same place every
cycle and the error is a bias that the standard error does not show; where
it is not (seed 2: 100.2 steps) the error beats with the grid.

**Fix.** The measurement run's edges are refined on the cubic through the
four samples about each crossing (`hipq.measure.crossings_cubic`): seed 6
then reads 2.8471 (+0.0025 against 200 steps), seed 2 2.1627 with a
standard error of 0.0023; six seeds lie within 0.011 degrees of the bench
before. The search runs keep straight lines: their frequency is a slope over
eight cycles, and their band and control decisions stay as they were. At 75
and 50 steps a period the integration itself moves the figure (seed 1:
3.4918 and 3.4797 with the cubic, against 3.5014), so 100 is the coarsest
step kept.
