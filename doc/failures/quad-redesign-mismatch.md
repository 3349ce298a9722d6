# Quadrature: the redesigned ring's first schematic still misses its row

**Seen.** The quad bench on the redesigned ring's first schematic (header
"redesign": V-to-I stage, tied off-bit plates; 129 devices in its netlist),
30 mismatch samples at tt (`signoff sim ... quad --corner tt --samples 30
-j 1`, schematic): err_deg 1.01 to 7.37 degrees a sample, mean 3.92, sigma
1.77, mean + 3 sigma 9.23 degrees against the row's 5 (the first cut gave
8.22). At the ring's outputs alone (quad_ring_err_deg) 8.79 degrees at
mean + 3 sigma; what qbuf and the loads change (quad_qbuf_err_deg) 2.25.
Without mismatch the same bench gives 0.001 degrees at tt, 0.001 at ss_hot
and 0.002 at ff_cold: the systematic error is gone, and the error is all
random.

**Cause.** The devices that set the ring's crossings are still at the
minimum length: inverters 4/0.15 and 3/0.15 um, latch 2/0.15 and
1.5/0.15 um, first buffers 4/0.15 and 2/0.15 um. Their areas are 1.25 to
2 times the first cut's, which alone would take the ring's share from 7.0
to 5 to 6 degrees (sigma as 1/sqrt(WL)); the ring's share rose instead, so
the new parts of the cell add mismatch at the crossings as well (not
separated here: the bench varies every device at once).

**Fix.** In the ring: an estimate from the two runs' figures is that the
ring's share must fall from 8.8 to about 4 degrees at mean + 3 sigma (qbuf
keeping its 2.25), which needs about five times the gate area on the
crossing devices, or longer channels where the speed allows; then this
bench again. Status: open in the ring.
