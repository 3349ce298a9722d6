# div: the terminal count came too late for the fb flop

**What failed.** The first transistor cut of hipq_div gave no fb edge at all at
2.2 GHz (tt). Its counter flops were clocked straight by the prescaler output
a, the stage-1 devices of every flop (the clock device too) were scaled with
their stack depth, and the fb flop sampled a & tc on clk, one clock period
after the rising a that sets tc.

**Cause.** a carried about 50 fF of counter clock inputs and rose in 200 ps;
tc then rose 300 ps later still. The path clk -> a -> tc -> fb flop had one
clock period, 455 ps, and needed about 600.

**Fix.** tc's predecessor ptc (the second-last prescaler cycle of a count) is
sampled on clk into t2 a whole prescaler cycle before it is used, and fb's
flop takes a & t2: the only one-period path left is clk -> a -> an -> fb flop.
The counter runs on ac, a buffered, with small flops (it has two clock periods
a step), and a's reset goes through bm instead of a series device in a's
stage-1 stack. It then counted right to 3.2 GHz at tt, 2.4 GHz at ss (1.71 V,
125 C) and 3.6 GHz at ff (1.89 V, -40 C).
