# HIPQ: a quadrature receive-clock PLL in SKY130

HIPQ makes the receive clock of a multi-lane SerDes chip: 500 to 800 MHz in
four phases (0, 90, 180, 270 degrees) from a 50 MHz reference at N = 10 to 16,
each phase driving four lane loads of 200 fF, in SKY130 at 1.8 V. Its
oscillator is a two-stage differential ring whose delay cells each carry a
cross-coupled latch: the latch's hysteresis lets two stages close the ring, so
quadrature comes straight from the oscillator. A five-bit band bank covers the
range at every corner with Kvco/f held near 0.10 per volt, so one pump and one
filter serve every band.

The whole loop runs in transistors and locks at every corner (`make
loop-full`, outside CI: 33 to 55 minutes a corner); CI's loop bench runs the
specification's split loop, a settling run (transistor bias, PFD, pump and
filter around an oscillator and divider fitted at the corner) and ten
reference cycles on transistors alone started in lock. The control
logic (hipq_ctrl, SystemVerilog) calibrates and watches it; a real-number
model of each block, fitted per band at each corner from block simulations,
closes the loop around that logic for cold start, relock and the logic's own
bench; a jitter estimate comes from the ring's impulse sensitivity and device
noise. The ring has been redesigned for its layout and drawn in Magic
(layout/hipq_ring.tcl, signoff/hipq_ring.toml); every bench of the models
configuration (signoff/hipq.toml) simulates the ring as extracted from that
layout, the other blocks as schematics. The logic's OpenROAD flow is not
built yet; signoff/pending lists it with every row not met.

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
| hipq_ring | cells/hipq_ring.sch, layout/hipq_ring.tcl | two latched delay cells fed by current legs from a V-to-I, 5-bit band bank, four first buffers; drawn in Magic (doc/ring.md) |
| hipq_qbuf | cells/hipq_qbuf.sch | four tapered buffers into the lane loads, matched divider tap |
| hipq_div | cells/hipq_div.sch | TSPC 2/3 prescaler, program counter P = 5..8, swallow S |
| hipq_analog | cells/hipq_analog.spice | hand SPICE over the cells; the logic's pins are its ports |
| hipq_ctrl | rtl/hipq_ctrl.sv and rtl/ | sequencer, registers, lock, loss of lock, loss of reference (doc/logic.md) |
| model | model/ | real-number SystemVerilog model of each analog block, read from a fit file (doc/model.md) |

doc/integration.md gives the ports, the logic's pins and registers, the
model's fit file and the loop values; doc/review.md maps each finding of
the design reviews (R1 to R10, L1 to L10, T1 to T7) to its test or run;
doc/failures/ keeps a note for each design failure met. Each block has its
page: doc/pump.md, doc/pfd-bias.md, doc/ring.md, doc/qbuf.md, doc/div.md,
doc/logic.md, doc/model.md, doc/loop.md, doc/jitter.md. doc/corners.md
tables each block's shortest bench at the corner crossings (slow and cold,
fast and hot at low supply, passives against transistors) beside the three
corners.

## Results

### CI's clean-clone run of 2026-12-21 23:47

The ring is the redesigned one, drawn in Magic (layout/hipq_ring.tcl;
picture below; doc/ring.md): its core pfets draw from a node fed by lvt
current legs biased from a V-to-I on vcp and vcn, one MIM a node a bit
whose plate is tied to its node when its bit removes it, 149 devices as
extraction counts them. Every bench of the models configuration simulates
it as extracted from that layout, the other blocks as schematics. Unless a
row names another run, every figure below comes from CI's clean-clone run
of commit e5fd6e6 (`.ci/run`, which calls `make test`, with an empty HOME
on 8 cores of a 2.0 GHz machine of this kind, nothing else simulating):
2074 s in all, pytest 78 s, signoff/hipq.toml 1982 s ending SIGNOFF OPEN
on the rows of signoff/pending alone, signoff/hipq_ring.toml 240 s beside
it ending SIGNOFF PASS. A second clean-clone run, of the commit that
followed (9ca352f; documents only, pending text and the drawn bench's
time-out), read every figure the same in 2369 s, and a third, of
c1cc01a (the logic and loop benches counting a calibration that can end
in CAL_FAIL), in 2271 s. Each row says schematic, extracted or model, and
which run of the loop bench it comes from.

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| ring fmin_mhz (max 500) / fmax_mhz (min 800) | 211.3 / 1047.5 | 157.6 / 824.4 | 312.8 / 1382.8 | ring bench, extracted |
| overlap_pct (min 5) | 11.24 | 8.76 | 10.43 | ring bench, extracted |
| Kvco/f at vctl = 0 over the bands (0.08 to 0.12) | 0.1048 to 0.1153 | 0.0937 to 0.1040 | 0.0985 to 0.1135 | ring bench, extracted |
| local Kvco/f over the window (0.08 to 0.12) | 0.0925 to 0.1164 | 0.0836 to 0.1045 | 0.0835 to 0.1151 | ring bench, extracted (sf: 0.0788, listed) |
| control devices' least overdrive (min 0.15 V) | 0.180 | 0.185 | 0.195 | ring bench, extracted |
| rail stalls / start fails (max 0) | 0 / 0 | 0 / 0 | 0 / 0 | ring bench, extracted |
| devices (max 150) | 149 | | | ring bench and drawn bench, extracted |
| drawn area | 8781.3 um2 | | | signoff/hipq_ring.toml (SIGNOFF PASS: DRC, LVS, extraction, drawn bench, two layout faults caught) |
| bank bit_weight_err_pct (max 30) | 4.15 | 8.29 | 4.00 | bank bench, extracted |
| divider wrong counts at 1.3 x the ring's top (max 0) | 0 (1444.8 MHz) | 0 (1129.2 MHz) | 0 (1896.1 MHz) | div bench, extracted ring, schematic divider |
| quadrature, mean + 3 sigma of 30 samples (max 5) | **7.56 deg** | | | quad bench, extracted (mean 3.20, sigma 1.45; listed) |
| lock_err_ps (max 30) / agree_err_pct (max 20) | 2.28 / 6.80 | 4.54 / 11.51 | 3.02 / 11.23 | loop bench, settling run (fitted oscillator and divider around transistor bias, PFD, pump, filter) and the model's step |
| count_errors / sign_errors (max 0) | 0 / 0 | 0 / 0 | 0 / 0 | loop bench, ten transistor cycles |
| ref_spur_dbc (max -32) / power_mw (max 20 at tt) | -49.4 / 16.50 | -59.9 / 15.85 | -53.8 / 17.51 | loop bench, ten transistor cycles |
| fit_ferr_pct (max 0.1) | 0.0290 | 0.0230 | 0.0158 | loop bench, ten transistor cycles against the fit |
| cold start / relock (max 20 / 4 us; stretch 2.5) | 17.18 / 2.12 | 16.16 / **2.54** | 12.82 / 1.72 | model bench, model fitted from the extracted ring (relock misses its stretch at ss_hot) |
| bandwidth (MHz) / peaking (dB) | 1.85 to 2.13 / 1.00 | 1.49 to 1.78 / 0.97 | 1.96 to 2.26 / 1.17 | model bench, model, every band calibration can choose |
| logic_failures (max 0) | 0 | 0 | 0 | model bench, model: no N from 10 to 16 can end in CAL_FAIL at any window phase |
| tie_count_err (max 0.3 counts) | 0.0000 | 0.0000 | 0.0000 | model bench: the model's tie against the transistors' over the count window |
| pump_current at trim 2 (25.9 to 31.6 uA) | 28.81 | | | pump bench, schematic |
| jitter rj_ps (max 12; stretch 9), an estimate | | **9.46** | | jitter bench, extracted ring, the corner's fitted filter and tie levels; ring L(1 MHz) -92.4 dBc/Hz (budget -94, listed) |
| logic bench failures / reset unknowns (max 0) | 0 (26 checks) / 0 | | | logic bench, model at tt around the real hipq_ctrl; reset test on RTL and netlist |

At ss_hot N = 16 (800 MHz) can use band 31 alone, whose frequency at the
check's tie (+0.757 V) the fit puts at 821.8 MHz: 65.74 counts in 64
reference cycles, where a full margin needs 66. Calibration closes on it
through the end-code rule (an end code whose counts bracket the target
closes; LOCKING's time-out judges it), and the model bench cold-starts
N = 16 there in 15.2 us; no N ends in CAL_FAIL at any window phase at any
corner. The band has 2.7 % above 800 MHz at the tie against the 6 % that
the plan asks, listed (ring_top_margin) for the ring's redesign. The
model's tie now settles as the circuit's does: the pump's ties drive the
filter's C1 nodes too, the model's two-node tie is fitted from the pump's
own run, and the two read the same counts over the window at every corner.

The loop bench is the specification's split loop: each figure above names
its run. The whole transistor loop, `make loop-full` (outside CI; runs of
2026-12-21 22:27 on commit 4f820f7, schematic blocks, extracted ring, 42,
33 and 55 minutes), locked at every corner: lock_err_ps 1.71 / 3.81 /
5.02, ref_spur_dbc -67.6 / -68.7 / -66.2 over its last 40 cycles,
power_mw 16.50 / 15.86 / 17.51 at tt / ss_hot / ff_cold (doc/loop.md).
Power at tt by block there: qbuf with the lane loads 13.74 mW, ring 2.07,
divider 0.34, pump 0.19, bias 0.12, PFD 0.05.

Faults, each caught in that run: band bit 3's capacitors drawn on bit 4
(bank_bit_weights, 64.8 %), the pump's trim bits 1 and 2 swapped at the
leg switches (pump_current, 37.28 uA), the reference watch's toggle
flipping on every ref edge (logic_bench, 1 failure); on the drawn ring,
a missing via2 in the layout and bit 3's capacitors on bit 4 in the
schematic (LVS). hipq_ctrl synthesises to 797 sky130_fd_sc_hd cells with
146 flops and no latch (`make synth`). Each bench's wall time in that run
is in doc/review.md (R10); CI's time is 4.6 to 9.5 minutes over its
30-minute aim in the three runs (listed: ci_time).

The corner crossings (slow and cold, fast and hot at low supply, passives
against transistors) are tabled in doc/corners.md and doc/pump.md: the
bias, PFD, pump, divider and qbuf hold; the ring misses its range at the
slow and cold crossing and its Kvco/f at the fast and hot one and with the
passives crossed (listed, for the ring's redesign).

Extracted against the schematic with its wire estimates, the ring runs at
0.90 (band 0) down to 0.75 (band 31) of it at every corner (ratio of ck0's
frequency at vctl = 0, extracted over schematic; ring bench runs of
2026-12-21, the extracted ones above against `--schematic` runs of the same
sizing; made by scripts/ring_ratio.py; doc/ring.md, Results, gives both
frequencies):

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 0.897 | 0.909 | 0.888 |
| 1 | 0.896 | 0.908 | 0.887 |
| 2 | 0.893 | 0.905 | 0.883 |
| 3 | 0.892 | 0.904 | 0.883 |
| 4 | 0.889 | 0.902 | 0.879 |
| 5 | 0.888 | 0.900 | 0.878 |
| 6 | 0.885 | 0.897 | 0.875 |
| 7 | 0.885 | 0.897 | 0.875 |
| 8 | 0.879 | 0.892 | 0.868 |
| 9 | 0.878 | 0.890 | 0.867 |
| 10 | 0.874 | 0.886 | 0.863 |
| 11 | 0.873 | 0.885 | 0.862 |
| 12 | 0.869 | 0.881 | 0.858 |
| 13 | 0.867 | 0.880 | 0.857 |
| 14 | 0.863 | 0.875 | 0.852 |
| 15 | 0.861 | 0.873 | 0.852 |
| 16 | 0.852 | 0.867 | 0.839 |
| 17 | 0.850 | 0.864 | 0.837 |
| 18 | 0.844 | 0.858 | 0.831 |
| 19 | 0.842 | 0.855 | 0.829 |
| 20 | 0.834 | 0.849 | 0.821 |
| 21 | 0.831 | 0.845 | 0.819 |
| 22 | 0.825 | 0.838 | 0.813 |
| 23 | 0.822 | 0.834 | 0.811 |
| 24 | 0.811 | 0.825 | 0.798 |
| 25 | 0.807 | 0.819 | 0.794 |
| 26 | 0.796 | 0.809 | 0.784 |
| 27 | 0.791 | 0.803 | 0.781 |
| 28 | 0.779 | 0.791 | 0.768 |
| 29 | 0.773 | 0.783 | 0.764 |
| 30 | 0.759 | 0.768 | 0.751 |
| 31 | 0.752 | 0.758 | 0.746 |

Quadrature misses its row: the inverter pfets hold 56 % of the variance,
and sizes alone cost the Kvco/f or the power rows (doc/ring.md,
Quadrature); the cell changes with the ring's redesign.

![the drawn ring](doc/plots/ring_layout.png)

Other figures, from the blocks' design decks (benches/blocks/, schematic,
design aids with no sign-off rows, run by `signoff sim` at each corner):
pump leak across vctl 3.1 / 3.6 / 3.6 nA at the window's ends (budget
20 nA), I x R within -5.0 % / +5.2 % of tt over the corners, up/dn
mismatch 3.0 % at mean + 3 sigma of 20 samples at tt (doc/pump.md); PFD
reset pulse 203-227 / 255-288 / 158-178 ps, wide threshold on the XOR
0.387 / 0.469 / 0.306 ns, no dead zone (doc/pfd-bias.md); qbuf with the
lane loads 13.65 mW at tt (doc/qbuf.md, ring_power.sp); the ring's power
at 800 MHz 2.08 mW (ring_power.sp, extracted, a single run of
2026-12-21, against a 2.5 mW budget); a
held band moves about 14 % across the supply and temperature swing
(doc/ring.md; listed).

The plots: tuning curves and the lock transient drawn by scripts/plots.py
from the tt run folders of the ring and loop benches of single `signoff
sim` runs of 2026-12-21 on the drawn ring (extracted; the loop's other
blocks schematic), made while the loop bench still ran the whole
transistor loop, with the model's step response beside the transistors';
`make plots` now draws the lock transient from the settling run. Phase
noise by source by scripts/plot_pn.py from the jitter bench's single
ss_hot run of 2026-12-21 16:43 (drawn ring, extracted; the corner's fitted
filter; estimate; doc/jitter.md).

![tuning curves](doc/plots/tuning_tt.png)
![lock transient](doc/plots/lock_tt.png)
![phase noise by source](doc/plots/phase_noise_ss_hot.png)

## Commands

Both install what they need (Python packages from requirements.txt) and need
ngspice, xschem, the SKY130 kit under PDK_ROOT and `signoff` on the machine.

    make lock    # runs the loop bench (fits, the settling run, ten transistor cycles) at typical
    make test    # cells, synthesis, the tests, then `signoff run` on each configuration in signoff/

`make synth` synthesises the logic (Yosys with read_slang, sky130_fd_sc_hd)
and fails on a latch or an unexplained warning; `make reset-test` and
`make seq-test` run the logic's reset test and its unit bench in Icarus.
`make plots` redraws doc/plots/ from fresh tt runs of the ring and loop
benches (scripts/plots.py; the lock transient from the loop bench's settling
run). `make loop-full` runs the whole transistor loop at tt, ss_hot and
ff_cold outside CI (33 to 55 minutes a corner, the three at once, in the run of 2026-12-21 22:27;
doc/loop.md). A design deck of a block runs at any corner with
`signoff sim signoff/hipq.toml DECK --corner ss_hot`; benches/corners.toml
adds the kit's other process corners (`signoff sim benches/corners.toml
ring --corner sf`). `ngspice -b benches/behavioural_loop.sp` runs the
behavioural loop, a design aid and no sign-off bench. CI needs ngspice,
xschem, Icarus (iverilog, vvp), Yosys with read_slang, the SKY130 kit under
PDK_ROOT and `signoff`; .ci/run stops with a message where one is missing.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines. It
judges every figure against the specification's locked limits
(signoff/hipq.limits.toml, an exact copy of the lock) and the project's own
rows (signoff/hipq.toml). Its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending with its reason; this landing ends SIGNOFF OPEN.
