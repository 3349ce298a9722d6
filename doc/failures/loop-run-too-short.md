# Loop: the first transistor loop runs ended before 40 cycles of settled loop

**Seen.** run_transistor_loop is to run until the loop has settled (lock
error under 30 ps over 20 reference cycles) and 40 reference cycles more.
The first runs (schematic, N = 16, 1 ns phase error) were too short for it:
at tt, 1.5 us after the close, the loop settled at 0.92 us and the run
ended 0.58 us later (settled_in_time false; lock_err_ps 10.22, the phase
error still moving +15.6 ps over the last 20 cycles); at ss_hot, 2.0 us
after the close, it settled at 1.36 us (lock_err_ps 19.23, +30.8 ps over
the last 20 cycles). A lock error under 30 ps at the end alone would have
passed both.

**Cause.** The length was guessed from the first cut's tt transient. The
tail after the overshoot decays with about the filter's zero (tau 0.53 us
at tt, 0.82 us at ss_hot, fitted to the phase-error trace after 0.5 us),
and the ring's start error at the close (+274 ppm at tt, +561 ppm at ss_hot,
from the band bank's creep: failure note loop-ring-plate-creep) sets the
tail's size: ss_hot overshoots to -411 ps against -114 ps at tt.

**Fix.** The run measures when it settled from its own waveform
(settled_at_us, settled_in_time) and the fixed length is 2.4 us after the
close: ss_hot's 1.36 us, 0.8 us of 40 cycles and 0.24 us to spare. ff_cold
and tt at 2.4 us settled at 1.14 and 1.24 us, in time; ss_hot at 2.4 us,
with the redesigned PFD, filter and divider under it, settled only at
1.98 us (lock_err_ps 22.00): not in time. Status: open; the length must go
to about 3.0 us (not yet run), or the start error come down (the ring's
plates).
