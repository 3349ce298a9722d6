# model bench: past its 24 minutes with the machine loaded

**Seen.** `signoff sim signoff/hipq.toml model --corner tt` (run of
2026-12-21 17:05, other benches running beside it, load about 6 to 7 on 8
cores) gave no figure: the bench had not finished after its 24 minutes and
signoff stopped it during the ring's fourth ngspice run. The same bench run
with `patience = 3` in a copy of the configuration (not committed) took
36.8 minutes at tt, 31.6 at ss_hot and 44.8 at ff_cold, of which the ring's
points took 29, 24 and 37 minutes (120 to 130 points in 4 or 5 ngspice runs).

**Cause.** The bench measures every band at the points calibration reads
(the corner case moves its targets over the whole bank), about 120 ring
points, each 3 to 6 s of ngspice on this machine when lightly loaded and
up to twice that when it is shared. The 24 minutes were set at twice the
slowest of CI's clean-clone runs, in which the benches share the machine
only with each other.

**Fix.** Not made here. The bench's minutes and its number of ring points
belong to the model bench as a whole; the figures above are its measured
wall times on a loaded machine, to size them against. The logic bench's own
fit was cut to the points its cases read (doc/logic.md, What was run).
