# Ring bench: a V-to-I between vctl and the ring needs longer holds than the bench gives

**Seen.** The first runs of the test ring with a V-to-I (build/h_vi/ring_pts.py
with benches/ring.py's schedule: a point held one cycle plus T_CTL = 1 ns
after its control step, the band's first point DRIFT = 14 ns after the start)
gave, for one test ring (build/h_vi/ring_c.spice, tt), band 16's local
slopes as 0.071, 0.049, 0.039, 0.107 and band 31 as stalled (a segment
falling). The same ring held 30 ns a point and 100 ns at its first point
read band 16 as 0.089, 0.082, 0.074, 0.085 and band 31 as monotonic.

(Both without the ring's wire estimates; the hold times matter the same
with them.)

**Cause.** Two slow motions that the first cut did not have: the V-to-I's
nodes settle in tens of ns (the output diode drives the strength legs'
gate capacitance, about 1 pF, and the quad's subtracting mirror runs at
1 to 4 uA), and the starved ring itself drifts for about 100 ns after its
start (band 0 at tt: 171.9 MHz at 10 ns, 161.2 MHz at 100 ns, with sp and
vbp already steady).

**Fix.** For design runs, build/h_vi/ring_pts.py sets T_CTL = 30 ns and
DRIFT = 100 ns. benches/ring.py has since moved to T_CTL = 8 ns with
DRIFT = 14 ns; build/h_vi/vi.spice's leg current follows vctl with a
-3 dB bandwidth of 40 to 56 MHz (tau 2.8 to 4.0 ns, build/h_vi/vi_noise.py),
so 8 ns still leaves about e^-2 of a step: a ring built on this V-to-I
needs about 30 ns a point (or a faster V-to-I), and its first point more
than 14 ns where the ring itself drifts.
