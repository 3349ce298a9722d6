# Model bench: the model stopped on a band the fit did not hold

**Seen.** The first model bench fitted only the bands that calibration can
reach for N = 10 to 16, with their neighbours (bands 8 to 22 and 24 at tt).
Its first cold start (N = 10, tt) stopped at 20 us with
`FATAL: model/hipq_ring_m.sv:59: model: band 0 is not in the fit`, and the
harness's corner case aims at targets inside the lowest and highest fitted
bands and between bands near both ends, whose searches visit codes below
and above any such set.

**Cause.** The ring model stops the run on any band code missing from the
fit, and the logic can drive codes outside the N = 10 to 16 set: the corner
case moves the reference so that the target sits at either end of the bank,
and a search from code 16 passes through every code on its binary path.

**Fix.** The model bench measures every other band at the three points that
calibration reads (vctl = -0.8, 0 and +0.8 V, the check's ties and the
search's point); the bands that calibration can choose for N = 10 to 16,
their neighbours and the search's path keep all five window points. The
ring costs 128 points instead of 80 at tt (about 230 s instead of 120 s,
one ngspice process a batch). With it the cold start at N = 10 locks in
11.9 us (model, tt, development run).
