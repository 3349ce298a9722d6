# Model fit: a band's points in one stepped transient cost more, not less

**Seen.** To cut the model bench's ring fit (about 120 points, most of its
wall time), each band's points were to run in one transient with the
control stepped through them, as the ring bench runs its bands, after one
long drift. Development runs at tt (ngspice on the fit's ring deck, the
ring extracted from its layout as the benches run it, 2026-12-21) and a
count of the time steps each schedule needs for the model bench's points
showed the opposite:

- After a control step driven through 0.14 kOhm onto 2 pF (settled within
  1 ns at the pins), band 27's frequency over the next 8 cycles still read
  -0.027 % (a step of +0.4 V), +0.076 % (-0.4 V) and -0.096 % (+0.8 V) 3 to
  4 ns after the step, and came within 0.005 % only 5 to 11 ns after it:
  the V-to-I's own settling, 4 to 9 cycles at 778 MHz. Band 0 (229 MHz)
  settled within a cycle.
- A point started from its own operating point and a kick reads as after
  long running from its second cycle: 150-cycle runs at vctl = 0 read
  within 0.003 % (band 27) and 0.009 % (band 0) of their last 40 cycles in
  every 8-cycle window from the third rising edge on, and the operating
  point costs about 0.05 s. The slow rise "from 3 to 40 cycles" (failure
  note "Model bench: the fitted ring ran 0.11 % slow against a longer run")
  was the floating band plates, gone with the ring's redesign.
- One transient has one longest step, set by its fastest point: a band's
  -0.8 V point then runs about 20 % more steps a cycle than in a run of its
  own.

Counted over the model bench's points at tt (CI's fit of 2026-12-21 for the
frequencies, run length over longest step): with the margins of the fix
below, the stepped route needs 0.59 to 0.64 of the earlier schedule's time
steps (5 to 8 ns after each step), separate runs 0.50 (8 cycles measured).

**Cause.** A point's cost is its time steps; the operating point and the
kick are nearly free, and a kicked start settles sooner than a control
step. The earlier schedule's cost was its margins (1.25 on the same band,
up to 1.8 from another band, on both the step and the length), its 3
cycles of settling and its 8 + 1 cycles of window.

**Fix.** Points stay one transient each (hipq.fit.run_ring): 2 cycles from
the kick (SETTLE), 5 measured (CYCLES), the window's margin 1.05 on the
same band and 0.005 more a code away, the step held to 62.5 a cycle at the
estimate (UP; failure note "Model fit: ring points read up to 0.1 % slow at
52 steps a cycle"), the rerun on a first run's reading kept. The separate
40-cycle runs of the chosen bands (loop-full) are gone. Model bench runs of
2026-12-21 (doc/model.md, "The ring's points"): 84 779 time steps at tt
against CI's 186 080 (0.46), 81 600 at ss_hot against 181 872 (0.45), the
points within 0.023 and 0.015 % rms of CI's.
