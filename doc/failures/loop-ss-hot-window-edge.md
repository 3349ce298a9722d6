# Loop bench: ss_hot started at the window's edge, lock error 30.5 ps

**Seen.** The loop bench's first corner run took its start from the search
alone: at ss_hot the search keeps band 27, whose frequency at vctl = 0 is
751.8 MHz, so 800 MHz needed vctl = +0.75 V, at the edge of the window. The
loop settled there slowly and lock_err_ps read 30.466 ps at ss_hot (limit
30), with the phase at the PFD still moving 3 ps a reference cycle at the
end of the 2.5 us run; tt read 11.97 ps and ff_cold 6.62 ps (schematic,
`signoff sim signoff/hipq.toml loop`, before the fix).

**Cause.** Near the window's edge the ring's Kvco/f falls to about 0.067 per
volt and the pump's sources approach their compliance, so the loop gain was
about 0.63 of nominal and the slow tail of the type-II response (the zero at
about 0.2 MHz) had not died out. The band was one the logic would not keep:
the plan's check counts the chosen code at both ends of the window and moves
one code toward the target when the counts do not bracket it with 2 % to
spare.

**Fix.** The bench now does the check as the logic will (both ends of the
window, 2 % to spare, one move, then keeps the code), and refines the start
voltage on the whole deck held open (pump disabled, divider running). At
ss_hot it moves to band 28 (807.9 MHz at vctl = 0) and starts at -0.12 V:
lock_err_ps 13.9 ps there (CI's clean-clone run).
