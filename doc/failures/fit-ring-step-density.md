# Model fit: ring points read up to 0.1 % slow at 52 steps a cycle

**Seen.** A model bench run at tt (`signoff sim signoff/hipq.toml model
--corner tt --out build/sim-model-tt-2`, 2026-12-21, the ring's points 2
cycles from the kick and 8 measured, the schedule's margin cut to 1.05 for
both the step and the window) read bands 0 to 15 up to 0.106 % slower than
CI's fit of the same cells (clean-clone run at 4f820f7) (bands 2 to 11: -0.05 to
-0.11 %), while bands 21 to 31 agreed within 0.03 %: rms 0.047 % over the
122 points. At ss_hot (build/sim-model-ss_hot-2) the same: rms 0.032 %,
worst -0.069 % (band 9).

**Cause.** The frequency a run reads moves with its longest step. CI's
schedule ran each point at 50 steps a cycle times its margin: 62.5 on a
band already measured, up to 90 on a band estimated from another one
(bands 0 to 15 from band 16), 110 on the first guess. The cut margin ran
every point at 52.5. At ss_hot, band 31, vctl = 0 (development runs, 20
cycles after 3 of settling): 767.974, 768.137 and 768.256 MHz at 62.5, 83
and 125 steps a cycle.

At ff_cold, band 9 at vctl = 0 (development runs, 56 cycles after 3 of
settling): 500.132, 500.352 and 500.533 MHz at 62.5, 77 and 125 steps a
cycle, and 5-cycle windows scatter by 0.013 % at 62.5 against 0.002 % at
125.

**Fix.** The step is held to 50 steps a cycle at 1.25 times the estimate
at least (hipq.fit, UP): 62.5 a cycle, as CI's schedule ran every window
point of the bands calibration chooses; only the window's length follows
the estimate's margin. Bands 0 to 15 (their points at -0.8, 0 and +0.8 V
only, for the cases that move the target across the bank) then read 0.01 to
0.06 % under CI's finer-stepped points at tt, and at ff_cold band 9's 0 V
point, 0.06 % from N = 10's target, read under it where CI's read over it:
calibration can choose band 8 or 9 there, not 8 alone (doc/model.md, "The
ring's points"). A finer step everywhere would bring every point closer to
the converged frequency (0.08 % higher at 125 steps a cycle at ff_cold)
and cost steps in proportion; the loop bench's ten transistor cycles run
at 25 ps, 50 steps a cycle at 800 MHz, near the fit's step, and its
fit_ferr_pct read 0.0290 at tt and 0.0158 at ff_cold (CI: 0.0254 and
0.0170).
