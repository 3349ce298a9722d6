# model: a 30 us cold start took 17 s

**Seen.** The first cold start (N = 16, 30 us) ran 16.7 s in Icarus, against
the aim of a few seconds for 20 us; the logic bench (about 1.3 ms of
simulated time) would not have fitted its minutes.

**Cause.** Two, found with `perf`: (1) the filter published vctl every 50 uV,
510k times in the run, and each publication rescheduled the ring; (2) Icarus
reads a `real` through a VPI handle (`%load/real` calls `vpi_get_value`, with
a C++ dynamic cast and a string compare), and the models read the fit's
values from the package at every event, dozens of reads an event.

**Fix.** The filter publishes each node at the middle of its step (second-
order error) every 0.4 mV of vctl, which moved the step case's trace by at
most 0.14 ps against a run at 0.02 mV; each model copies the fit's values it
uses once, when the fit is loaded; the pump, the filter and the ring take
inputs that change in one time step as one update. The same cold start now
runs in 2.3 to 3.9 s.
