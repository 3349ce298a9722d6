# model: ring edges accumulated the simulator's rounding

**Seen.** The step case put its first fb edge 2.3 ps (then, after a first
fix, 0.55 ps) after the 1 ns it was asked for, with the filter held and the
ring's frequency constant; 1200 ring periods of 1250.670 ps came out as
1500804.63 ps instead of 1500804.07 ps.

**Cause.** `hipq_ring_m` scheduled each quarter edge a quarter period after
the previous edge's simulated time. The simulator rounds every delay to the
1 fs precision, and a quarter period (312.6675 ps) rounds the same way every
time, so the error grew linearly with the edge count instead of averaging
out.

**Fix.** The ring keeps its phase reference in unrounded time: each edge
records the exact time it was due (`t_due`), and the next edge is due a
quarter period after that, not after the rounded `$realtime`. The first fb
edge of the step case then sat at 998.41 ps for 1 ns asked; the 1.6 ps left
is the pump's first nanosecond, which speeds the ring before fb arrives (the
transistor loop has it too).
