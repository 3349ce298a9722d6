# model: relock was timed from the last edge before the loss

**Seen.** The first relock runs gave relock_us = 11.0 to 12.2 us at N = 10
and 11.5 us at N = 16 for a 10 us loss, although the phase error had
settled within about 2 us of the return.

**Cause.** The case took the return's time from `t_ref_last` one picosecond
after the first returning edge was due; the reference's own process had not
run yet at that instant, so `t_ref_last` still held the last edge before the
loss, and the 10 us without reference entered the figure.

**Fix.** `ref_return` records the time of the first returning edge it
schedules (`t_return`), and the relock case measures from it: 1.04 to 2.20 us
at N = 10 and 1.50 us at N = 16 over 16 return phases (model, test fit).
