# Ring bench: a tenth off its cost, not the 40 % that CI needs

**Seen.** CI's clean-clone run of 2026-12-21 (spec phase 20:55 to 21:36,
eight simulations at once) spent 2481 s in its spec phase alone, past the
45 minutes with pytest and the faults still to add (the run's end was not
seen: doc/failures/ci-past-45-minutes-split-loop.md); the ring bench at
ff_cold took 1797 s of it (tt 1000 s, ss_hot 1124 s).
The aim was the ring bench at ff_cold under 60 % of that time with the
same figures. A shorter schedule (a window point held the longer of a cycle
and 8 ns after its control step instead of their sum; the sweep's first
point after 8 ns instead of 14) cut the sweep's accepted time points by
10.6 % at tt and 10.3 % at ff_cold; the start checks and the calibration
are unchanged (ss_hot: 10.7 %). Wall times on a shared machine: tt 867 s
and ff_cold 943 s side by side, against 1133 s for the previous bench
rerun at ff_cold the same evening; ss_hot 584 s with the machine near
idle. Every point of ring_table.csv stayed within 0.06 % (223 of 224
within 0.05 % at tt and at ff_cold, all 224 at ss_hot).

**Cause.** Two things, neither of them the schedule's margins:

- ff_cold's doubling in CI was the machine. At ff_cold the same 5,900 to
  7,800 time points a band took 36 to 68 s while the quad samples, the
  model bench and the loop ran beside it, and 22 to 26 s after they
  finished; the bench itself costs 17 % more at ff_cold than at tt (its
  fixed waits at shorter steps), and the previous bench rerun at ff_cold
  with one other simulation beside it took 1133 s, not 1797.
- The sweep's simulated time is mostly what its figures need. Its windows
  (4 cycles at the slowest allowed, the least that holds 3 measured cycles)
  are about half of its steps; the rails' waits stay as they were,
  because the V-to-I's tail out there (0.05 to 0.1 % still at 8 ns) sets
  what a rail point reads; the window's own waits cannot go much below
  8 ns (at 6 ns the top band's +0.8 V point at ss_hot moves by about
  0.04 %, on top of the reading noise); and ordering
  the points for smaller steps buys nothing, because the smallest step (to
  +0.8 V) settles the slowest. Each point also carries about 0.02 to 0.03 %
  of reading noise from run to run, so any change of schedule moves single
  points by up to 0.06 % and the local slopes by up to 0.001 per V.

**Fix, and next step.** The shorter schedule is kept ("hipq_ring: the
two-stage latched ring", Benches: The ring bench's schedule, has the holds
measured and the runs). What remains is CI's arrangement, not the bench's:
the ring bench waits for a free core behind the loop and the models, then
runs beside the quad samples. Running it earlier, or as two benches (the
sweep, and the start checks at about a fifth of its time) that CI can
place on two cores, would shorten the critical path; the second needs a
row to name a new bench's figure, so it is a change for the rows' keeper
to weigh.
