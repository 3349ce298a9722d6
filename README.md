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
| hipq_ring | cells/hipq_ring.sch, layout/hipq_ring.tcl | two latched delay cells fed by current legs from a V-to-I, 5-bit band bank, four first buffers; drawn in Magic (docs/ring.md) |
| hipq_qbuf | cells/hipq_qbuf.sch | four tapered buffers into the lane loads, matched divider tap |
| hipq_div | cells/hipq_div.sch | TSPC 2/3 prescaler, program counter P = 5..8, swallow S |
| hipq_analog | cells/hipq_analog.spice | hand SPICE over the cells; the logic's pins are its ports |
| hipq_ctrl | rtl/hipq_ctrl.sv and rtl/ | sequencer, registers, lock, loss of lock, loss of reference (docs/logic.md) |
| model | model/ | real-number SystemVerilog model of each analog block, read from a fit file (docs/model.md) |

docs/integration.md gives the ports, the logic's pins and registers, the
model's fit file and the loop values; docs/review.md maps each finding of
the design reviews (R1 to R10, L1 to L10, T1 to T7) to its test or run;
docs/failures/ keeps a note for each design failure met. Each block has its
page: docs/pump.md, docs/pfd-bias.md, docs/ring.md, docs/qbuf.md, docs/div.md,
docs/logic.md, docs/model.md, docs/loop.md, docs/jitter.md. docs/corners.md
tables each block's shortest bench at the corner crossings (slow and cold,
fast and hot at low supply, passives against transistors) beside the three
corners.

## Results

### The redesigned and drawn ring (CI's run of 2026-12-21)

The ring was redesigned for its layout (docs/ring.md; HIPQ design review,
L1, L3 to L5): its core pfets draw from a node fed by lvt current legs,
biased from a V-to-I on vcp and vcn (the control devices keep at least
0.18 V of overdrive at the window's ends), one MIM a node a bit whose plate
is tied to its node when its bit removes it (no plate floats), 149 devices
as extraction counts them (480 before). It is drawn in Magic
(layout/hipq_ring.tcl; picture below) and every bench of the models
configuration simulates it extracted. Unless a row names another run,
these figures come from CI's clean-clone run of 2026-12-21 (`.ci/run`,
which calls `make test`: 2953 s on 8 cores; signoff/hipq.toml SIGNOFF
OPEN on the rows of signoff/pending alone, signoff/hipq_ring.toml SIGNOFF
PASS), which read the same as the single `signoff sim` runs made before
it. Each says schematic, extracted or model.

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| ring fmin_mhz / fmax_mhz | 211.3 / 1047.6 | 157.6 / 824.5 | 312.8 / 1382.8 | ring bench, extracted |
| overlap_pct (min 5) | 11.25 | 8.77 | 10.44 | ring bench, extracted |
| local Kvco/f over the window (0.08 to 0.12) | 0.0925 to 0.1172 | 0.0837 to 0.1048 | 0.0836 to 0.1141 | ring bench, extracted (sf: 0.0788, listed) |
| control devices' least overdrive (min 0.15 V) | 0.180 | 0.185 | 0.195 | ring bench, extracted |
| devices (max 150) | 149 | | | ring bench and drawn bench, extracted |
| drawn fmax_mhz / fmin_mhz | 1048.0 / 211.3 | 825.1 / 157.6 | 1383.3 / 312.9 | drawn bench, extracted (signoff/hipq_ring.toml: SIGNOFF PASS) |
| area | 8781.3 um2 | | | signoff/hipq_ring.toml |
| bank bit_weight_err_pct (max 30) | 4.15 | 8.29 | 4.00 | bank bench, extracted |
| quadrature, mean + 3 sigma of 30 samples (max 5) | **7.57 deg** | | | quad bench, extracted (listed) |
| jitter rj_ps (max 12), estimate | | 9.47 | | jitter bench, extracted, the corner's fitted filter (single run of 2026-12-21 16:43) |
| ring power at 800 MHz (budget 2.5 mW) | 2.08 mW | | | ring_power deck, extracted (single run, not in CI) |
| lock_err_ps / agree_err_pct / fit_ferr_pct | 2.29 / 5.74 / 0.029 | 3.80 / 12.59 / 0.033 | 3.64 / 11.25 / 0.016 | whole transistor loop, 2.2 us (the loop bench of that run; now `make loop-full`), extracted |
| cold start / relock (us) | 17.6 / 2.08 | 19.1 / 2.56 | 12.3 / 1.78 | model bench, model fitted from the extracted ring |
| bandwidth (MHz) / peaking (dB) | 1.85 to 2.12 / 1.00 | 1.49 to 1.77 / 0.97 | 1.96 to 2.18 / 1.17 | model bench, model |
| logic_failures (max 0) | **4** | **4** | 0 | model bench, model (listed: logic_corner) |
| ref_spur_dbc / loop power_mw | -67.2 / 16.5 | -68.7 / 15.9 | -64.8 / 17.5 | whole transistor loop, last 40 cycles (the loop bench of that run), extracted |
| divider wrong counts at 1.3 x the top | 0 (1444.8 MHz) | 0 (1129.2 MHz) | 0 (1896.1 MHz) | div bench, extracted ring |
| bench wall time in CI (ring / model / loop) | 8.4 / 8.8 / 24.9 min | 7.2 / 8.5 / 19.5 min | 10.6 / 10.2 / 31.1 min | CI (the loop's transistor run 21.7 / 16.8 / 24.8 min); two later clean-clone runs took 2879 and 3291 s in all, the loop at ff_cold 29.6 and 35.2 min |

Extracted against the schematic with its wire estimates, the ring runs at
0.90 (band 0) down to 0.75 (band 31) of it at every corner (ratio of ck0's
frequency at vctl = 0, extracted over schematic; ring bench runs of
2026-12-21, the extracted ones above against `--schematic` runs of the same
sizing; made by scripts/ring_ratio.py; docs/ring.md, Results, gives both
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
and sizes alone cost the Kvco/f or the power rows (docs/ring.md,
Quadrature).

![the drawn ring](docs/plots/ring_layout.png)

### The first loop's CI run

Unless a row names another run, every figure below comes from `signoff run
signoff/hipq.toml` in CI's clean-clone run of 2026-12-21 (`.ci/run`, which
calls `make test`), and says whether it is a schematic figure (xschem cells
with junction areas and wire estimates; no layout exists yet), a model
figure (the real-number model around the real logic, fitted at that corner
in the same bench from schematic block runs) or an estimate.

Ring bench (schematic; hipq_ring with hipq_qbuf and the lane loads, every
band at the window's ends, its centre, +-0.4 V and both rails, one ngspice
process a corner):

| corner | fmin_mhz (max 500) | fmax_mhz (min 800) | overlap_pct (min 5) | rail stalls | start fails | Kvco/f at +-0.4 V (0.08 to 0.12) | local Kvco/f over the window (0.08 to 0.12) |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | 285.6 | 1417.5 | 7.45 | 0 | 0 | 0.090 to 0.111 | **0.060** to 0.116 |
| ss_hot (1.71 V, 125 C) | 185.8 | 1066.6 | 6.19 | 0 | 0 | 0.090 to 0.109 | **0.056** to 0.116 |
| ff_cold (1.89 V, -40 C) | 442.8 | 1872.2 | 8.32 | 0 | 0 | 0.086 to 0.111 | **0.064** to 0.115 |

The least local slope (kvco_slope_low) is not met: band 0 at -0.8 to
-0.4 V and band 31 at +0.4 to +0.8 V, where the first cut's control gates
fade (design review L5); listed until the ring's redesign. The bank bench's
bit weights (each bit's step at vctl = 0 against its share of the span) are
within 6.8 / 12.0 / 4.2 % (row at most 30 %).

Divider bench (schematic; N = 10, 11, 15, 16 at 1.3 x the ring's fastest
frequency): 0 wrong counts at 1919.2 / 1442.6 / 2527.0 MHz (tt / ss_hot /
ff_cold); clock edge to fb edge 142.5 / 179.5 / 115.4 ps.

Model bench (model, fitted at each corner from schematic block runs:
every band calibration can reach at its window points, the pump, the PFD,
the divider, the bias), around the real hipq_ctrl in Icarus:

| corner | coldstart_us (max 20) | relock_us (max 4; stretch 2.5) | bw_min_mhz (min 1.2) | bw_max_mhz (max 3) | peaking_db (max 2) | logic_failures (project row, max 0) | icp_ua at trim 2 |
|---|---|---|---|---|---|---|---|
| tt | 17.42 | 2.18 | 1.603 | 1.956 | 1.10 | **2** | 28.81 |
| ss_hot | 19.44 | 2.44 | 1.394 | 1.966 | 1.02 | **4** | 23.82 |
| ff_cold | 12.50 | 1.78 | 1.750 | 2.042 | 1.27 | **2** | 35.66 |

Cold start is the worst over N = 10 to 16 (ss_hot has 0.56 us to spare:
five of its seven N take the check's one move). Relock is the worst over
N = 10 and 16 and 16 return phases. The logic's corner cases that fail are
targets 2.5 % inside band 0's low end and band 31's top, which end in
CAL_FAIL: the check's count of 64 resolves 1.6 %, so a band end 2.5 % away
can round under its 2 % margin (listed; docs/failures/logic-check-band-end-quantised.md).
Targets between bands, every cold start and the pump's leak reaching
LOCKED pass at every corner.

Loop bench (schematic: the whole transistor loop, N = 16, 800 MHz, from the
band that calibration keeps and the fitted control voltage, a 1 ns phase
error, 3.0 us after the close; figures from the last 20 and 40 reference
cycles) and the model's response to the same phase and frequency error:

| corner | band, preset vctl | start's frequency error | first fb - ref | settled after the close | lock_err_ps (max 30) | ref_spur_dbc (max -32) | power_mw (max 20, tt) | static offset | up / dn in lock | drift, last 20 cycles | agree_err_pct (max 20) | fit_ferr_pct (project row, max 0.1) | wall time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 21, +0.344 V | +0.017 % | +987 ps | 1.24 us | 4.51 | -65.2 | 15.70 | -13 ps | 227 / 211 ps | +6.6 ps | 8.6 | **0.16** | 22.8 min |
| ss_hot | 28, -0.122 V | -0.014 % | +968 ps | 1.36 us | 10.13 | -56.6 | 15.19 | -111 ps | 258 / 347 ps | +14.6 ps | **36.8** | **0.45** | 16.9 min |
| ff_cold | 12, +0.266 V | +0.042 % | +998 ps | 1.14 us | 2.33 | -73.7 | 16.24 | -8 ps | 178 / 163 ps | +0.2 ps | 8.0 | 0.046 | 27.2 min |

lock_typical, lock_corners, ref_spur and power are met at every corner on the
all-transistor loop; no split run was needed. Power at tt by block (last 40
reference cycles): qbuf with the lane loads 13.74 mW, ring 1.27, divider
0.34, pump 0.19, bias 0.12, PFD 0.05 mW. The model's agreement is met at tt
and ff_cold and missed at ss_hot, and the fitted ring's frequency at the
settled control misses its 0.1 % at tt and ss_hot (both listed, never met
before): the band bank's off-bit capacitor plates float and the ring keeps
speeding up for microseconds after a start, most at 125 C (the open part's
two halves differ by about 1100 ppm at ss_hot), so the transistor loop
overshoots to -424 ps and holds a -111 ps static offset (dn 88 ps wider
than up) while it pulls vctl down against the creep; the model's ring has
no creep (docs/loop.md, docs/failures/loop-ring-plate-creep.md). The fix,
defined plate levels, belongs to the ring's redesign.

Jitter (estimate, ss_hot, 800 MHz; the ring's impulse sensitivity from 40
charge kicks, .noise of the ring, pump, filter and bias, shaped by the loop;
the reference taken as ideal, the PFD's and divider's noise not included):
rj_ps = 8.47 (max 12, stretch 9), 98.9 % of it from the ring, whose
L(1 MHz) is -93.2 dBc/Hz against its -94 dBc/Hz budget (listed); docs/jitter.md.

Logic bench (model around a short fit of its own at tt; 22 named checks, a
calibration that can't succeed among them): failures = 0; the reset test in
Icarus (RTL and the synthesised netlist): reset_unknowns = 0. hipq_ctrl
synthesises to 806 sky130_fd_sc_hd cells with 146 flops and no latch
(`make synth`, docs/logic.md).

Faults: three patches, each caught in that run: band bit 3's capacitor
switches wired to bit 4 (bank_bit_weights), the pump's trim bits 1 and 2
swapped at the leg switches (pump_current, model bench at tt), the
reference watch's toggle flipping on every ref edge (logic_bench).

That run ended `SIGNOFF OPEN` (exit 0): lock passed, the three faults
caught, and every miss on signoff/pending. CI took 2352 s on 8 cores, under
its 60-minute ceiling and over its 30-minute aim (listed as ci_time): the
spec phase 1880 s, of which the loop bench is the longest, 16.9 to 27.2
minutes a corner (2 to 3 of them its own block fits), against the
architecture's 20-minute target; the faults 402 s. Each bench's wall time is
in docs/review.md (L6).

Other figures, from the blocks' design decks (benches/blocks/, schematic,
design aids with no sign-off rows, run by `signoff sim` at each corner):
pump leak across vctl 3.1 / 3.1 / 3.6 nA at the window's ends (budget
20 nA), I x R within -5.0 % / +5.1 % of tt over corners, up/dn mismatch
3.0 % at mean + 3 sigma of 20 samples at tt (docs/pump.md); PFD reset pulse
203-227 / 255-288 / 158-178 ps, wide threshold on the XOR 0.387 / 0.469 /
0.306 ns, no dead zone (docs/pfd-bias.md); qbuf with the lane loads
13.65 mW at tt (docs/qbuf.md, ring_power.sp); a held band moves about 14 %
across the supply and temperature swing (docs/ring.md; listed).

Not measured yet, each on signoff/pending: quadrature (its bench comes with
the ring's redesign), the flow's slack and the logic's power.

The plots: tuning curves and the lock transient drawn by scripts/plots.py
from the tt run folders of the ring and loop benches of the single `signoff
sim` runs of 2026-12-21 on the drawn ring (extracted; the loop's other
blocks schematic, with the model's step response beside the transistors';
CI's run read the same figures), and phase noise by source by
scripts/plot_pn.py from the jitter bench's single ss_hot run of 2026-12-21
16:43 (drawn ring, extracted; the corner's fitted filter; estimate;
docs/jitter.md). The
figures above this paragraph in this section are the first loop's CI run's.

![tuning curves](docs/plots/tuning_tt.png)
![lock transient](docs/plots/lock_tt.png)
![phase noise by source](docs/plots/phase_noise_ss_hot.png)

## Commands

Both install what they need (Python packages from requirements.txt) and need
ngspice, xschem, the SKY130 kit under PDK_ROOT and `signoff` on the machine.

    make lock    # runs the loop bench (fits, the settling run, ten transistor cycles) at typical
    make test    # cells, synthesis, the tests, then `signoff run` on each configuration in signoff/

`make synth` synthesises the logic (Yosys with read_slang, sky130_fd_sc_hd)
and fails on a latch or an unexplained warning; `make reset-test` and
`make seq-test` run the logic's reset test and its unit bench in Icarus.
`make plots` redraws docs/plots/ from fresh tt runs of the ring and loop
benches (scripts/plots.py; the lock transient from the loop bench's settling
run). `make loop-full` runs the whole transistor loop at tt, ss_hot and
ff_cold outside CI (33 to 55 minutes a corner, the three at once, in the run of 2026-12-21 22:27;
docs/loop.md). A design deck of a block runs at any corner with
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
