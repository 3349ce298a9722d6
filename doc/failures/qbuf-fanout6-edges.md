# qbuf: a fanout of 6 gave slow edges

**What failed.** The first sizing of hipq_qbuf's last stage followed the plan's
final fanout of about 6: 32/80 um (nfet/pfet) into 20 fF of wire and
4 x 200 fF. At tt and 800 MHz the edges at the lane loads were 136 ps rising
and 108 ps falling (10-90 %), outside the 60-100 ps asked for the lanes, and
unequal.

**Cause.** A fanout of 6 into 0.82 pF leaves each final device too little
current for a 100 ps edge; a P/N ratio of 2.5 left the rising edge the slower.

**Fix.** Last stage 40/120 um in 8 fingers (fanout 4.3 on its switching input
capacitance, P/N = 3) and stage 3 raised to 13/36 um to keep its taper:
103 / 95 ps at tt, for 13.5 mW in all, inside the block's 14 mW.
