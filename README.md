# HIPQ: a quadrature receive-clock PLL in SKY130

HIPQ makes the receive clock of a multi-lane SerDes chip: 500 to 800 MHz in
four phases (0, 90, 180, 270 degrees) from a 50 MHz reference at N = 10 to 16,
each phase driving four lane loads of 200 fF, in SKY130 at 1.8 V. Its
oscillator is a two-stage differential ring whose delay cells each carry a
cross-coupled latch: the latch's hysteresis lets two stages close the ring, so
quadrature comes straight from the oscillator. A five-bit band bank covers the
range at every corner with Kvco/f held near 0.10 per volt, so one pump and one
filter serve every band.

This first landing is the whole loop in first-cut transistors, locking at
typical. The logic, the behavioural model, the drawn ring and the flow are not
built yet; signoff/pending lists them with every row not met.

```
              +------+ up,upb +---------+ vcp,vcn +------------------+ ip in  +--------+ ck0 ck90
  ref ------->| PFD  |------->| pump    |----+--->| ring: 2 latched  | qp qn  | qbuf   | ck180 ck270
  (50 MHz) +->|      | dn,dnb | + CMFB  |    |    | cells, 5-bit band|------->|        |----> 4 x (4 lanes
           |  +------+        +---------+  [filter]| bank, 1st bufs   |        |        |      x 200 fF)
           |   wide, stuck      ^ ib_cp, ib_cmfb   +------------------+        +--------+
           |                +--------+                   ^ band[4:0]              | cdiv
           |                |  bias  |                   |                        v
           |                +--------+            (logic pins)              +-----------+
           +-------------------------------- fb <---------------------------| 2/3 pre,  |
                                                                            | P, S: N=2P+S
                                                                            +-----------+
```

| block | file | what it is |
|---|---|---|
| hipq_bias | cells/hipq_bias.sch | beta multiplier with start-up, 10 uA references, ok flag |
| hipq_pfd | cells/hipq_pfd.sch | tri-state PFD with reset delay, wide and stuck flags |
| hipq_cp | cells/hipq_cp.sch | differential current-steering pump, CMFB, V/R reference, trim, pre ties |
| hipq_lf | cells/hipq_lf.sch | second-order filter a side, kit MIM and poly |
| hipq_ring | cells/hipq_ring.sch | two latched delay cells, 5-bit band bank, four first buffers |
| hipq_qbuf | cells/hipq_qbuf.sch | four tapered buffers into the lane loads, matched divider tap |
| hipq_div | cells/hipq_div.sch | TSPC 2/3 prescaler, program counter P = 5..8, swallow S |
| hipq_analog | cells/hipq_analog.spice | hand SPICE over the cells; the logic's pins are its ports |

docs/integration.md gives the ports, conventions and loop values;
docs/review.md maps each finding of the design review to its test or run;
docs/failures/ keeps a note for each design failure met.

## Results

RESULTS_TABLE

## Commands

Both install what they need (Python packages from requirements.txt) and need
ngspice, xschem, the SKY130 kit under PDK_ROOT and `signoff` on the machine.

    make lock    # runs the transistor loop at typical and prints its figures
    make test    # the tests, then `signoff run` on each configuration in signoff/

`make plots` redraws docs/plots/ from fresh tt runs of the ring and loop
benches (scripts/plots.py). `ngspice -b benches/behavioural_loop.sp` runs the
behavioural loop, a design aid and no sign-off bench.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. It
judges every figure against the specification's locked limits
(signoff/hipq.limits.toml, an exact copy of the lock) and the project's own
rows (signoff/hipq.toml). Its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason; this landing ends SIGNOFF OPEN.
