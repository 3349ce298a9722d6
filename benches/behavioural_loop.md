# Behavioural loop (design aid)

`benches/behavioural_loop.sp` is a plain ngspice deck that closes the HIPQ loop
on behavioural blocks, to check the filter and the phase-step settling of the
loop values in the HIPQ integration notes (section "Loop values") before the
transistor loop exists; it is no sign-off bench and none of its figures is the
IP's. A tri-state PFD of XSPICE `d_dff` and `d_and` (every delay set: 10 ps,
200 ps reset) drives a differential pump of B-source currents (28.6 uA a side)
into ideal R, C1 and C2 on each side; vctl = vcp - vcn steers an XSPICE
`d_osc` that integrates 800 MHz + Kvco x vctl into phase and schedules its
edges from it, and a `d_fdiv` divides by 16 against a 50 MHz `d_osc`
reference. Each run starts at vctl = 0 (the lock value) with the divided
clock 2 ns behind the reference and lasts 2.5 us; the deck runs Kvco x 1,
0.66 and 1.58 in turn (`.param kg`) and prints, for each, the phase error at
the PFD at the first and last pair of edges, the output frequency over the
last 200 ns, and the time from the first reference edge until the error stays
within 30 ps of its final value and of zero. It exits 1 when an edge pair or
the frequency cannot be measured or a run does not settle to 30 ps. Run it
from the project root with `ngspice -b benches/behavioural_loop.sp` (about
20 s); `python3 scripts/loopcalc.py` gives the same loop's continuous-time
figures (crossover, margin, bandwidth, peaking, step settling) for comparison.
