# Loop bench: the model's step response was shorter than the transistors'

**Seen.** A loop bench run at tt (2026-12-21, schematic) finished its 2.4 us
transistor loop and then stopped with "the model's trace has no cycle 101":
no agree_err_pct, so no loop figure at all.

**Cause.** The harness's step case wrote 2 us of phase error after the step,
a fixed length; the transistor loop had grown past it (2.4 us, then 3.0 us,
so that ss_hot settles with 40 reference cycles to spare), and the agreement
needs the model's value at every transistor cycle.

**Fix.** The step case takes its length as `+t_us` (default 2 us;
benches/sv/hipq_tb.sv), and benches/pll.py passes the transistor trace's own
span plus 0.1 us. The agreement then covers the whole run: 8.6 / 36.8 /
8.0 % at tt / ss_hot / ff_cold in CI's clean-clone run.
