# Quad deck rerun by hand without the run's .spiceinit read another circuit

**Seen.** Seed 1's measurement deck from a `signoff sim` run
(build/sim-quad-before/spec/quad/tt_sample_1/quad_meas.sp), rerun by hand
with `ngspice -b` from another folder, unchanged, read 810.67 MHz and
3.1495 degrees against the bench's 800.095 MHz and 3.5014 degrees
(2026-12-21, tt).

**Cause.** signoff starts every simulation with HOME at the run's own
spice folder (build/sim-X/spice), whose .spiceinit sets, among others,
`ngbehavior=hsa` and `ng_nomodcheck`, which the kit's models and their
mismatch need. A plain `ngspice -b` reads none of it and draws another
circuit from the same text and seed.

**Fix.** Rerun a bench's deck with `HOME=build/sim-X/spice ngspice -b
DECK -o LOG`: that deck, its step halved, then read 800.036 MHz and 3.5004
degrees over the same 39 cycles, in line with the bench (800.095 MHz and
3.5014 degrees at its own step). The checks of the quad bench's settings
(hipq_ring's notes, Quadrature) were made that way.
