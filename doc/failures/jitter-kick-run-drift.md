# Jitter bench: one kicked run could not give the impulse sensitivity

**Seen.** The first kick transient (ss_hot, band 28, 800 MHz, kicks of 2 to
4 fC on n1p every 6 and then 10 cycles) read each kick's phase step from
that run alone: every ring edge was fitted as a segment offset plus one
period, later plus a cubic drift of the period shared by the whole run.
The fit left 0.34 to 1.8 ps rms of residual against steps of 4 to 20 ps,
and each segment between kicks kept its own slope, so the steps, and the
sensitivity read from them, moved with the fit. With the control driven
through 10 kOhm onto 2 pF the period was still drifting 100 ns after the
start.

**Cause.** The noiseless free-running ring is not at a steady state within
the run: its period drifts by itself, slowly and not as any low-order
polynomial. The switched-off band capacitors' floating switch nodes pump
up after the start (failure note "Ring bench: the top bands read slow from
a fresh start at every point"; band 28 floats three of the five bits), and
the 20 ns control drive added a tail of its own. A fit cannot tell that
drift from the kicks' effect.

**Fix.** A kick-free twin: the same deck run a second time without the
kick sources. Each crossing's delay (kicked minus twin) is then a clean
step function: a single 2 fC kick gave a step of -4.333 ps within one
cycle that stayed within 15 fs for 130 cycles. The bench reads each step
across 2 settled cycles between kicks 4 cycles apart (40 kicks), with the
control drive cut to 1 kOhm onto 2 pF (2 ns). At ss_hot the delays spread
5.1 fs rms about their segments' means, the 8-harmonic fit of the 32 n1p
samples leaves 0.4 % of the peak, and the 8 kicks on n2p match n1p's
sensitivity shifted by n2p's lag within 2.3 % of the peak.
