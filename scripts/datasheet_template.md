# HIPQ datasheet: quadrature receive-clock PLL, SKY130, 1.8 V

{{header}}

## Overview

HIPQ makes the receive clock of a multi-lane SerDes chip. It gives 500 to
800 MHz in four phases (0, 90, 180 and 270 degrees) from a 50 MHz
reference at integer ratios N = 10 to 16, and each phase drives four lane
loads of 200 fF. The oscillator is a two-stage differential ring whose delay
cells each carry a cross-coupled latch, so quadrature comes straight from
the oscillator. A five-bit band bank covers the range at every corner with
Kvco/f held near 0.10 per volt, so one charge pump and one filter serve
every band. A digital controller, hipq_ctrl, starts the bias, searches and
checks the band, closes the loop, and watches lock and the reference.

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

| block | what it is | view in this datasheet |
|---|---|---|
| hipq_bias | beta multiplier with start-up, 10 uA references, ok flag | schematic |
| hipq_pfd | tri-state PFD with reset delay, wide and stuck flags | schematic |
| hipq_cp | differential current-steering pump with CMFB, trim and preset ties | schematic |
| hipq_lf | second-order filter a side (R 29.5 kOhm, C1 26 pF, C2 0.87 pF), kit MIM and poly | schematic |
| hipq_ring | two latched delay cells, V-to-I, 5-bit band bank, four first buffers | extracted layout (drawn in Magic) |
| hipq_qbuf | four tapered buffers into the lane loads, matched divider tap | schematic |
| hipq_div | TSPC 2/3 prescaler, program counter P = 5 to 8, swallow S | schematic |
| hipq_ctrl | sequencer, registers, lock and reference watch (SystemVerilog) | routed layout (OpenROAD), RTL in the model |

## Where the figures come from

Each figure below names its source. "Extracted layout" means the ring as
Magic extracts it from its layout (capacitance only), with the other blocks
of that bench as their schematics. "Schematic" means the cells' netlists
with junction areas and estimated wire loads. "Model" means the
real-number SystemVerilog model of the analog blocks, fitted at the corner
from block simulations of the same run, closed around the logic's RTL.
"Estimate" means a calculation from simulated sensitivities and device
noise, because ngspice has no periodic noise analysis and its devices are
silent in a transient. Random jitter and the ring's phase noise are
estimates. The reference clock is taken as ideal in the jitter estimate,
and the PFD's and the divider's own noise are not in it.

The loop is run as the specification's split loop. The settling run has
the schematic bias, PFD, pump and filter around a behavioural ring and
divider fitted at the corner from the extracted ring, and gives the lock
error and the model's agreement. Ten reference cycles on transistors alone
(extracted ring, every other block schematic), started in lock, give the
spur, the power, the cycle counts and the correction's sign: they start
from the settling run's lock with fb 35 ps late, and with the control
corrected for the transistor ring's offset from the fit, read in a 45 ns
open start of the same deck, so that the kick is the one disturbance. The
spur is read after the edges' slow phase trend (a cubic over the window)
is removed.

## Pins

hipq_analog's analog pins:

| pin | direction | description |
|---|---|---|
| vdd_bias, vdd_cp, vdd_ring, vdd_qbuf, vdd_pfd, vdd_div | supply | 1.8 V supply of each block, joined at integration; the ring's may be routed apart |
| vss | supply | ground |
| ref | input | 50 MHz reference |
| ck0, ck90, ck180, ck270 | output | the four phases, each lagging the one before by 90 degrees; each drives 4 lanes x 200 fF |

hipq_ctrl's pins (0 / 1.8 V levels; ref_clk is hipq_analog's `ref`):

| pin | direction | to / from | description |
|---|---|---|---|
| ref_clk | in | reference | 50 MHz; clocks the sequencer and the registers |
| fb | in | hipq_div | divided ring; clocks the window counter and the reference watch |
| por_n | in | chip | asynchronous reset, active low |
| ok | in | hipq_bias | bias core current within 20 % of final |
| wide | in | hipq_pfd | the last up-dn difference outlasted 0.4 ns |
| stuck | in | hipq_pfd | with arm high, rises 2.3 to 3.8 ns after an up or dn pulse begins; a single shorter pulse can set it |
| bias_en | out | hipq_bias | bias on |
| en | out | hipq_pfd, hipq_cp | pump and PFD enabled; falls at once on stuck or loss of reference |
| arm | out | hipq_pfd | stuck detection armed (LOCKED) |
| pre[1:0] | out | hipq_cp | 00 run, 01 vctl = 0, 10 vctl = +0.8 V, 11 vctl = -0.8 V |
| trim[2:0] | out | hipq_cp | pump current, 20 uA + trim x 30/7 uA a side |
| band[4:0] | out | hipq_ring | band code (0 slowest) |
| p[1:0], s | out | hipq_div | N = 2P + S, p = P - 5 |
| rstn | out | hipq_div | divider runs while high |
| reg_we, reg_addr[2:0], reg_wdata[7:0] | in | chip | register write, synchronous to ref_clk |
| reg_rdata[7:0] | out | chip | read-back of the addressed register |
| locked, lor, cal_fail | out | chip | status |

## Registers

8 bits each, written on a rising ref_clk edge with reg_we high.

| address | name | bits | reset | description |
|---|---|---|---|---|
| 0 | NDIV | [4:0] N | 16 | N = 10 to 16; any other value is refused and sets n_err. A write while running recalibrates (APPLY, then SEARCH) |
| 1 | BANDOVR | [5] ovr, [4:0] code | 0 | band override: with ovr set the search is skipped and the code is used. Written as NDIV |
| 2 | TRIM | [2:0] | 2 | pump current trim, applied at once |
| 3 | STATUS | [3:0] state, [4] locked, [5] lor, [6] cal_fail, [7] n_err | - | read only; a write with bit 7 set clears n_err |
| 4 | BAND | [4:0] | - | read only: the band code in use |

Addresses 5 to 7 read 0. State codes: RESET 0, BIAS 1, SEARCH 2, CHECK 3,
CLOSE 4, LOCKING 5, LOCKED 6, FREEZE 7, RESTART 8, CAL_FAIL 9, APPLY 10.

## Operating conditions

| parameter | range | typical |
|---|---|---|
| supply, every vdd_* pin | 1.71 to 1.89 V | 1.80 V |
| junction temperature | -40 to 125 C | 25 C |
| reference frequency | 50 MHz | 50 MHz |
| divide ratio N | 10 to 16 | 16 |
| output frequency (N x 50 MHz) | 500 to 800 MHz | 800 MHz |
| load on each phase | 4 lanes x 200 fF behind 20 fF of wire | 4 lanes x 200 fF behind 20 fF of wire |

The corners run are tt (1.80 V, 25 C), ss_hot (ss, 1.71 V, 125 C, high R
and C) and ff_cold (ff, 1.89 V, -40 C, low R and C). Mismatch is sampled
at tt.

## Operation

After por_n rises, hipq_ctrl runs through the states below. The cycle
counts are the logic's own, at 50 MHz.

| phase | states | what happens | time |
|---|---|---|---|
| start-up | RESET, BIAS | bias on, control tied to vctl = 0 (pre = 01); waits for ok | about 0.11 us of bias start plus 3 cycles; CAL_FAIL after 64 cycles with no ok |
| search | SEARCH | five binary steps from band 16, each counting fb over 32 reference cycles (64 for the last bit) at vctl = 0 | about 281 cycles (5.6 us) |
| check | CHECK | counts the chosen band at vctl = -0.8 V and +0.8 V over 64 cycles each, 32 cycles after each change of the ties; passes if the counts bracket 64 with 2 % to spare, else one move and a second check; an end band (0 or 31) closes if its counts bracket 64 | about 202 cycles (4.0 us), 8.1 us with the move |
| lock | CLOSE, LOCKING, LOCKED | divider and pump released on one edge; LOCKED after 32 cycles in a row with wide low and fb alive | the loop's settling |
| loss of lock | LOCKED to RESTART | wide in 4 of the last 8 cycles, or fb dead for 8 cycles: RESTART, CLOSE, LOCKING on the held band; after 400 cycles of LOCKING without lock, one more search, then CAL_FAIL | 4 to 8 reference cycles after it starts, plus 2 of synchronisation |
| loss of reference | FREEZE | the watch flags 8 fb cycles with no move of the reference's toggle; en and arm fall at once, with no clock; band and filter are held, the divider runs | 8 fb cycles without a move of the watch's toggle, which flips every second reference edge |
| relock | FREEZE, RESTART, CLOSE, LOCKING | 4 clean reference edges after the reference returns, then RESTART and CLOSE on the held band, with no search | see relock below |

Cold start from power-up to lock (band search included, worst over N =
10 to 16) takes at most {{cold_start_worst}} over the corners run, and
relock after a 10 us reference loss takes at most {{relock_worst}} (worst
over N = 10 and 16 and 16 return phases). The first pump pulse after the
reference returns lasts {{first_pulse_range}}. These are model figures
from the run named at the top.

## Electrical characteristics

Minimum and maximum are over the corners listed for each row; typical is
the tt corner. The status is signoff's verdict on the row in this run.

{{characteristics}}

### Power by block

The ten reference cycles on transistors alone (extracted ring, other
blocks schematic), in lock at 800 MHz with all four lane loads, in mW.
The specification's power row holds the analog total at tt.

{{power_by_block}}

### The logic's timing

The routed hipq_ctrl from the flow bench, with wires extracted by OpenRCX
and a 5 % derate, at the two Liberty corners that the flow times. The rows
above hold the worse of the two.

{{logic_timing}}

### Every other row of the run

{{other_rows}}

## Plots

![tuning curves, tt](plots/tuning_tt.png)

Every band's frequency against vctl at tt, on the extracted ring. Drawn by
scripts/plots.py from a single `signoff sim` run of the ring bench at tt of
2026-12-21 on the drawn ring ([ring.md](ring.md), Results).

![lock transient, tt](plots/lock_tt.png)

The control voltage and the phase error at the PFD after the loop closes,
with the model's response to the same step. Drawn by scripts/plots.py from
a single `signoff sim` run of the loop bench at tt of 2026-12-21, made
while the bench still ran the whole transistor loop, so its transistor
trace is the whole loop's ([loop.md](loop.md), CI's figures, and the lock
transient).

![phase noise by source, ss_hot](plots/phase_noise_ss_hot.png)

Phase noise by source at ss_hot, open loop (dashed) and closed loop
(solid), an estimate. Drawn by scripts/plot_pn.py from the jitter bench's
single run at ss_hot of 2026-12-21 16:43 ([jitter.md](jitter.md),
Results).

![the drawn ring](plots/ring_layout.png)

The drawn ring's layout. Drawn by `scripts/layout_png.py ring` from
build/layout/hipq_ring.gds ([ring.md](ring.md), Layout).

![the routed logic](plots/logic_layout.png)

The routed hipq_ctrl, met1 to met5. Drawn by `make flow-png` from the
GDS of the flow bench's run of 2026-12-22 03:30 ([logic.md](logic.md),
Place and route).

## Not met

Each open item of signoff/pending at the run's commit, with its best
figure and its reason as the list gives them.

{{pending}}
