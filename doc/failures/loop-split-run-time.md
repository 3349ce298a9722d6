# Split loop: its first settling and ten-cycle decks were too slow for the bench's budget

**Seen.** The loop bench's budget is 15 minutes a corner on the slowest
machine of this kind, about 7 minutes here. The first decks of the split
loop, run at tt from the loop bench's fit on this machine with six to eight
other simulations running (load 6 to 8 on 8 cores), 2026-12-21:

| deck | simulated | wall |
|---|---|---|
| settling run, 25 ps largest step, the ring's output copied onto an analog node (dac_bridge, 20 ps edges) for its edges | 0.36 us | 70 s (19 s per 100 ns) |
| settling run, 100 ps largest step, the same copy | 0.56 us | 61 s (11 s per 100 ns) |
| ten cycles on transistors with hipq.tloop's open part (two pauses, the divider reset and released, the first pair at about 101 ns) | 303.5 ns | 313 s |

A whole settling run of 2.26 us at the first rate would have taken about
7 minutes alone.

**Cause.** The settling run's time points: in the quiet stretches between
the reference's edges it took about 14 points a nanosecond, set by the 25 or
100 ps step and by the copy's ramps (two breakpoints an edge, 1.6 edges a
nanosecond), on top of the two event calls that d_osc makes each half
period. The ten-cycle run spent a third of its length before its first pair,
on the divider's calibration release that the whole loop needs to place its
close.

**Fix.** The ring's edges are read from ngspice's event record (`eprvcd`
of the XSPICE net, 1 fs resolution) instead of an analog copy, and the
largest step is 250 ps: about 4 points a nanosecond between the reference's
edges, 2.26 us in 130 s at load 7. Against a run at 50 ps steps (328 s), the
phase trace at the PFD moved by at most 3.1 ps, the lock error read 2.48
against 2.40 ps and the static offset 9.31 against 9.05 ps. The ten-cycle
run releases the divider at 1 ns and pauses once, at 25 ns, to move the
reference so that the first fb edge at least 1.5 ns ahead comes the offset
after a ref edge; it stops ten reference cycles after that pair (at most
249 ns), and the settling run stops 2.2 us after its close. Both runs still
take longer than the budget's share here when the machine is loaded
(doc/loop.md, "Wall time").
