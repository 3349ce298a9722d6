# Split loop: the ten-cycle spur read the loop's own phase drift

**Seen.** The loop bench's ten cycles on transistors read ref_spur_dbc
-49.4 / -59.9 / -53.8 dBc at tt / ss_hot / ff_cold in CI's clean-clone runs
of 2026-12-21 and 22, where the whole transistor loop (make loop-full on commit 4f820f7) read
-67.6 / -68.7 / -66.2 dBc over 40 cycles in lock (HIPQ design review, U1).

**Cause.** fb - ref moves by 30 to 60 ps over the ten cycles: the run starts
35 ps off lock, and the transistor ring runs 0.02 to 0.03 % from the fit.
hipq.measure.ref_spur_dbc took the transform of the edges over the 200 ns
window as they were, and a phase ramp over a window of ten reference cycles
leaks into the 50 MHz sidebands. A noiseless 800 MHz clock with a ramp of
20 / 40 / 60 ps and no spur read -55.9 / -49.9 / -46.3 dBc
(tests/test_measure.py, test_ramp_reads_no_spur, with the detrend off). A
spur below about -50 dBc was invisible, and the leak adds to a spur as a
complex number, so it could also cancel part of one.

**Fix.** ref_spur_dbc removes the edges' slow phase trend first
(hipq.measure.detrend_edges): a cubic in time fitted to the rises'
deviations from the ideal f_out grid over the window, subtracted from every
rise and fall. The same ramps now read below -100 dBc, and a planted 50 MHz
phase modulation reads its 20 log10(beta/2) within 0.5 dB alone and on a
60 ps ramp (the cubic takes at most 0.18 dB from it over ten cycles, 0.011
dB over forty). A quadratic takes less (0.054 dB) but leaves a 40 ps
settling tail of 50 ns at -64 dBc, where the cubic leaves -85 dBc. The
detrend applies wherever the spur is read: the ten cycles and the whole
transistor loop (make loop-full).
