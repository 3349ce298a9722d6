# HIPQ: a quadrature receive-clock PLL in SKY130

HIPQ makes the receive clock of a multi-lane SerDes chip in SKY130 at 1.8 V.
It gives 500 to 800 MHz in four phases (0, 90, 180 and 270 degrees) from a
50 MHz reference at N = 10 to 16, and each phase drives four lane loads of
200 fF. Its oscillator is a two-stage differential ring whose delay cells
each carry a cross-coupled latch: the latch's hysteresis lets two stages
close the ring, so quadrature comes straight from the oscillator. A
five-bit band bank covers the range at every corner with Kvco/f held near
0.10 per volt, so one charge pump and one filter serve every band. A
tri-state PFD, a differential pump with common-mode feedback, a
second-order filter, a beta-multiplier bias, quadrature buffers and a 2/3
prescaler divider complete the loop, each a transistor-level xschem cell.
The control logic, hipq_ctrl in SystemVerilog, starts the bias, searches
and checks the band, closes the loop and watches lock and the reference. A
real-number model of each analog block, fitted band by band at each corner
from the blocks' own simulations, closes the loop around that logic for
cold start, relock and the logic's bench, and a jitter estimate comes from
the ring's impulse sensitivity and its devices' noise. The ring is drawn in
Magic, and every bench simulates it as extracted from that layout, with the
other blocks as schematics. The logic goes through the kit's stock
OpenROAD flow to a routed layout, timed at the slow and fast corners.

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

| block | source | what it is | page |
|---|---|---|---|
| hipq_bias | cells/hipq_bias.sch | beta multiplier with start-up, 10 uA references, ok flag | [doc/pfd-bias.md](doc/pfd-bias.md) |
| hipq_pfd | cells/hipq_pfd.sch | tri-state PFD with reset delay, wide and stuck flags | [doc/pfd-bias.md](doc/pfd-bias.md) |
| hipq_cp | cells/hipq_cp.sch | differential current-steering pump, CMFB, V/R reference, trim, preset ties | [doc/pump.md](doc/pump.md) |
| hipq_lf | cells/hipq_lf.sch | second-order filter a side, kit MIM and poly | [doc/pump.md](doc/pump.md) |
| hipq_ring | cells/hipq_ring.sch, layout/hipq_ring.tcl | two latched delay cells fed by current legs from a V-to-I, 5-bit band bank, four first buffers; drawn in Magic | [doc/ring.md](doc/ring.md) |
| hipq_qbuf | cells/hipq_qbuf.sch | four tapered buffers into the lane loads, matched divider tap | [doc/qbuf.md](doc/qbuf.md) |
| hipq_div | cells/hipq_div.sch | TSPC 2/3 prescaler, program counter P = 5 to 8, swallow S | [doc/div.md](doc/div.md) |
| hipq_analog | cells/hipq_analog.spice | hand SPICE over the cells; the logic's pins are its ports | [doc/integration.md](doc/integration.md) |
| hipq_ctrl | rtl/hipq_ctrl.sv and rtl/ | sequencer, registers, lock, loss of lock, loss of reference | [doc/logic.md](doc/logic.md) |
| model | model/ | real-number SystemVerilog model of each analog block, read from a fit file | [doc/model.md](doc/model.md) |

The ports, the logic's pins and registers, the model's fit file and the
loop's design values are in [doc/integration.md](doc/integration.md). The
loop's runs, transistor and split, are described in
[doc/loop.md](doc/loop.md), the jitter estimate in
[doc/jitter.md](doc/jitter.md), and each block's shortest bench at the
corner crossings in [doc/corners.md](doc/corners.md). The design review's
findings and the test or run that answers each are in
[doc/design_review.rst](doc/design_review.rst), and each design failure
met has a note in [doc/failures/](doc/failures/). The plots (tuning curves,
lock transient, phase noise by source and the drawn ring) are on the ring,
loop and jitter pages with the runs that drew them.

## Results

Every figure of a signoff run is in the datasheet,
[doc/datasheet.md](doc/datasheet.md): each with its minimum, typical and
maximum over the corners run, its limit, signoff's verdict, and whether it
comes from the model, the schematic, the extracted layout or an estimate.
The datasheet is generated by `make datasheet` from the run folders that
`make test` leaves in build/signoff and from the run record
(build/signoff-run.txt), and its top names that run: commit, start time,
machine and whether it was CI's clean-clone run. Its last section lists
every open item of signoff/pending with its best figure and reason. HIPQ is
not signed off while signoff/pending holds a row.

## Commands

    make lock       # the main job: the cells, the drawn ring's layout, then the loop bench at tt
    make test       # the layout, synthesis, pytest, then `signoff run` on each configuration in signoff/, then signoff/pending
    make datasheet  # doc/datasheet.md from the run that make test leaves in build/
    .ci/run         # CI: checks the tools, installs the Python packages, runs make test and prints each part's time

`make lock` netlists the seven cells, draws the ring in Magic, and runs
the loop bench (the specification's split loop, `signoff sim
signoff/hipq.toml loop --corner tt`) on one core. It prints the bench's
figures on one line (lock_err_ps, agree_err_pct, start_ferr_pct,
ref_spur_dbc, power_mw, count_errors, sign_errors, fit_ferr_pct), then one
line a row with its limit and whether it is met, and ends with "Not a
sign-off". From a fresh clone of 98cb8ba with an empty HOME it took 510 s
(the bench 499 s of it) on 2026-12-22 16:45 with nothing else running, on
a machine of this kind that ran the bench (on 8722aea) in 238 s that
morning; on a
busy machine allow about 15 minutes. doc/loop.md gives the bench's wall
times. Its run folder is build/signoff/hipq.sim.loop.

`make test` runs pytest and the benches on every core (`JOBS` sets how
many); doc/integration.md (CI's time) gives each bench's wall time. Both
need ngspice, xschem, Magic, Icarus (iverilog, vvp), Yosys with
read_slang, OpenROAD and KLayout, OpenROAD-flow-scripts under FLOW_HOME
(/opt/orfs/flow unless set), the SKY130 kit under PDK_ROOT (/opt/pdk
unless set) and `signoff` on the machine, and install the Python packages
of requirements.txt; `.ci/run` stops with a message where one is missing
and passes with an empty HOME. The Makefile's opening comment lists its
other targets, and each page under doc/ gives the commands of its own
benches.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines.
It judges every figure against the specification's locked limits
(signoff/hipq.limits.toml and signoff/hipq_ring.limits.toml, exact copies
of the lock) and the project's own rows, and it checks that each planted
fault is caught. Only its last line, SIGNOFF PASS, is signed off. A row
that is open stands in signoff/pending with its reason, and CI prints that
list at its end. signoff/hipq.toml holds the loop, the model, the blocks'
benches and the logic's flow, with the ring simulated as extracted from
its layout; signoff/hipq_ring.toml holds the drawn ring's DRC, LVS,
extraction and drawn bench. Each run's verdicts are at the top of the
datasheet.
