# Ring bench: refused the kit's sf and fs corners

**Seen.** `signoff sim benches/corners.toml ring --corner sf` stopped
before its first simulation: "SIGNOFF_PROCESS 'sf' is not one of ['ff',
'ss', 'tt']".

**Cause.** The bench's step schedule (each point's longest step and run
length) came from an estimate of every band's frequency scaled by a factor
keyed on the process name: 1.0 for tt, 0.66 for ss, 1.5 for ff. The skewed
corners had no factor, and a guessed one would have been a fourth number
to keep right by hand.

**Fix.** The bench measures its own schedule: a first short ngspice run
(bands 0 and 31 at vctl = 0, on an estimate widened to 0.55 to 1.8 x tt,
which spans every process corner of the kit with the supply and
temperature corners around them) gives the two ends, and the main run's
estimate of each band is the line between them, bowed as the bank is. The
two calibration points are the bands' centre points; nothing is run twice.
A point outside the schedule still stops the bench with its name and
frequency. Nothing in the bench reads SIGNOFF_PROCESS now.
