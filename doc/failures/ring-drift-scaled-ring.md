# Ring: the scaled ring drifts more with supply and temperature

**Seen.** The ring_drift deck's held-band reading (`signoff sim
signoff/hipq.toml ring_drift --corner tt`, the extracted ring; the band that
a search at 1.8 V and 25 C keeps, vctl = 0, run at 1.71 and 1.89 V, -40 and
125 C) read drift_pct 11.40 % on the third drawing (band 27, 778.05 MHz:
-11.40 % at 1.71 V, -40 C, +9.79 % at 1.89 V, 125 C; run of 2026-12-22
19:01) and 14.57 % on the fourth attempt's drawing (band 23, 768.06 MHz:
-14.57 % and +11.71 %; run of 20:28), against the row's 5 %. The cold
search and hot hold read 767.9 MHz at +0.8 V (800 needed at least) and the
hot search and cold hold 804.5 MHz at -0.8 V (at most 800): a lock held
across the swing leaves the window either way.

**Cause.** Most of the drift is the supply: the V-to-I's standing current
(MNS in triode with its gate at vdda, RS across vdda less MPR's Vsg) rises
with vdda, and so do the legs' currents. Scaling the delay cell by 3 left
the ring nodes' wiring (a fixed, supply-independent load) a smaller share
of each node, so the frequency follows the devices' current and swing more
closely than before.

**Fix.** Not made. The drift needs a standing current that holds over
supply (and a small temperature coefficient against the ring's own): a
candidate V-to-I held +-5.0 % at tt but lost Kvco/f over the poly corners
(doc/failures/ring-vi-control-overdrive-thresholds.md). Listed in
signoff/pending (hipq:spec:ring_drift, held_band_drift).
