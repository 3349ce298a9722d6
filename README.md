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

Every figure below comes from CI's clean-clone run of commit bc4a08c,
started 2026-12-22 at 04:07 (`.ci/run` with an empty HOME on 8 cores of a
2.0 GHz machine, nothing else simulating). It took 2553 s: pytest 83 s,
signoff/hipq.toml 2454 s and signoff/hipq_ring.toml 256 s beside it;
doc/integration.md (CI's time) gives each bench's wall time. The
clean-clone runs of e5fd6e6 (2026-12-21 23:47, 2074 s), 9ca352f
(2026-12-22 00:26, 2369 s) and c1cc01a (01:21, 2271 s), before the logic's
flow was built, read every other figure the same. The commits after
bc4a08c change documents, the pending list's text and the layout picture
script (outside CI) only, and have not been through CI. The source column says what was simulated. "Extracted" means the ring
as Magic extracts it from its layout (capacitance only), with every other
block of that bench as its schematic. The loop bench runs the
specification's split loop: a settling run of the schematic bias, PFD,
pump and filter around a ring and divider fitted at the corner from the
extracted ring's block runs, then ten reference cycles on transistors
alone, started in lock. "Model" is the real-number model, fitted at the
corner from those block runs, closed around hipq_ctrl's RTL. Figures in
bold miss their row.

| row | limit | tt | ss_hot | ff_cold | source | run |
|---|---|---|---|---|---|---|
| **signoff/hipq.limits.toml** | | | | | | |
| lock_typical (lock_err_ps) | at most 30 ps, tt | 2.283 | | | settling run, schematic around the fitted ring | CI, bc4a08c |
| lock_corners (lock_err_ps) | at most 30 ps | 2.283 | 4.535 | 3.016 | settling run, schematic around the fitted ring | CI, bc4a08c |
| ref_spur (ref_spur_dbc) | at most -32 dBc | -49.44 | -59.88 | -53.84 | ten transistor cycles, extracted | CI, bc4a08c |
| power (power_mw) | at most 20 mW, tt | 16.501 | 15.854, not judged | 17.507, not judged | ten transistor cycles, extracted | CI, bc4a08c |
| model_agreement (agree_err_pct) | at most 20 % | 6.80 | 11.51 | 11.23 | model's step against the settling run | CI, bc4a08c |
| slack_setup (setup_slack_ns) | at least 0 ns | 0.3388 (worst of slow and fast) | | | flow, extracted routed logic, 5 % derate | CI, bc4a08c |
| slack_hold (hold_slack_ns) | at least 0 ns | 0.1551 (worst of slow and fast) | | | flow, as above | CI, bc4a08c |
| route_violations (violations) | at most 0 | 0 | | | flow, detailed router and antenna check | CI, bc4a08c |
| logic_power (power_mw) | reported (stretch), tt | 1.428 | | | flow, typical Liberty, both clocks at 50 MHz, vectorless estimate | CI, bc4a08c |
| jitter (rj_ps) | at most 12 ps, ss_hot | | 9.461 | | estimate, extracted ring, the corner's fitted filter and tie levels | CI, bc4a08c |
| jitter_stretch (rj_ps) | at most 9 ps (stretch), ss_hot | | **9.461** | | estimate, as above | CI, bc4a08c |
| cold_start (coldstart_us) | at most 20 us | 17.181 | 16.161 | 12.821 | model | CI, bc4a08c |
| relock (relock_us) | at most 4 us | 2.120 | 2.540 | 1.720 | model | CI, bc4a08c |
| relock_stretch (relock_us) | at most 2.5 us (stretch) | 2.120 | **2.540** | 1.720 | model | CI, bc4a08c |
| bandwidth_min (bw_min_mhz) | at least 1.2 MHz | 1.8546 | 1.4916 | 1.9550 | model, every band and N calibration can choose | CI, bc4a08c |
| bandwidth_max (bw_max_mhz) | at most 3 MHz | 2.1263 | 1.7759 | 2.2583 | model, as above | CI, bc4a08c |
| peaking (peaking_db) | at most 2 dB | 0.996 | 0.973 | 1.173 | model, as above | CI, bc4a08c |
| range_low (fmin_mhz) | at most 500 MHz | 211.3 | 157.6 | 312.8 | ring bench, extracted | CI, bc4a08c |
| range_high (fmax_mhz) | at least 800 MHz | 1047.5 | 824.4 | 1382.8 | ring bench, extracted | CI, bc4a08c |
| band_overlap (overlap_pct) | at least 5 % | 11.24 | 8.76 | 10.43 | ring bench, extracted | CI, bc4a08c |
| quadrature (err_deg) | at most 5 deg, mean + 3 sigma of 30 samples, tt | **7.563** | | | quad bench, extracted | CI, bc4a08c |
| logic_bench (failures) | at most 0, tt | 0 | | | logic bench: hipq_ctrl's RTL around the model fitted at tt | CI, bc4a08c |
| logic_reset (reset_unknowns) | at most 0, tt | 0 | | | reset test, RTL and synthesised netlist in Icarus | CI, bc4a08c |
| goal total_power_mw | at most 20 mW | 17.929 | | | power plus logic_power | CI, bc4a08c |
| **signoff/hipq_ring.limits.toml** | | | | | | |
| drawn_fmax (fmax_mhz) | at least 800 MHz | 1048.00 | 825.14 | 1383.27 | drawn bench, extracted ring alone, loaded by hipq_qbuf | CI, bc4a08c (signoff/hipq_ring.toml) |
| drawn_fmin (fmin_mhz) | at most 500 MHz | 211.29 | 157.62 | 312.93 | drawn bench, as above | CI, bc4a08c (signoff/hipq_ring.toml) |
| drawn_devices (devices) | at most 150, tt | 149 | | | extracted netlist | CI, bc4a08c (signoff/hipq_ring.toml) |
| drawn_area (area_um2) | reported (stretch), tt | 8781.3 um2 | | | layout | CI, bc4a08c |
| **signoff/hipq.toml, the project's rows** | | | | | | |
| rail_stalls | at most 0 | 0 | 0 | 0 | ring bench, extracted | CI, bc4a08c |
| divider_top (count_errors) | at most 0 | 0 at 1444.8 MHz | 0 at 1129.2 MHz | 0 at 1896.1 MHz | div bench, extracted, at 1.3 x the ring's top | CI, bc4a08c |
| ring_start (start_fails) | at most 0 | 0 | 0 | 0 | ring bench, extracted | CI, bc4a08c |
| kvco_low (kvco_min) | at least 0.08 per V | 0.1048 | 0.0937 | 0.0985 | ring bench, extracted | CI, bc4a08c |
| kvco_high (kvco_max) | at most 0.12 per V | 0.1153 | 0.1040 | 0.1135 | ring bench, extracted | CI, bc4a08c |
| kvco_slope_low (kvco_slope_min) | at least 0.08 per V | 0.0925 | 0.0836 | 0.0835 | ring bench, extracted | CI, bc4a08c |
| kvco_slope_high (kvco_slope_max) | at most 0.12 per V | 0.1164 | 0.1045 | 0.1151 | ring bench, extracted | CI, bc4a08c |
| ring_devices (devices) | at most 150 | 149 | 149 | 149 | ring bench, extracted netlist | CI, bc4a08c |
| ctl_overdrive (ctl_vov_min_v) | at least 0.15 V | 0.180 | 0.185 | 0.195 | ring bench, extracted | CI, bc4a08c |
| bank_bit_weights (bit_weight_err_pct) | at most 30 % | 4.15 | 8.29 | 4.00 | bank bench, extracted | CI, bc4a08c |
| pump_current (icp_ua) | 25.9 to 31.6 uA, tt | 28.810 | | | pump bench, schematic | CI, bc4a08c |
| tie_agreement (tie_count_err) | at most 0.3 counts | 0.0000 | 0.0000 | 0.0000 | model's preset ties against the schematic pump's | CI, bc4a08c |
| logic_corner (logic_failures) | at most 0 | 0 | 0 | 0 | model | CI, bc4a08c |
| fit_freq (fit_ferr_pct) | at most 0.1 % | 0.0290 | 0.0230 | 0.0158 | ten transistor cycles against the fit, extracted | CI, bc4a08c |
| count_errors | at most 0 | 0 | 0 | 0 | ten transistor cycles, extracted | CI, bc4a08c |
| sign_errors | at most 0 | 0 | 0 | 0 | ten transistor cycles, extracted | CI, bc4a08c |

The drawn bench's figures are read from its logs in CI's run folder
(build/signoff/hipq_ring/spec/drawn), since signoff/hipq_ring.toml's summary
prints only the area. Every measured row is met except quadrature and the two
stretch rows for jitter and relock. signoff/pending lists each row not met
and each budget of the plan not met, with its reason and best figure:
quadrature, the ring's top-band margin at ss_hot, its phase noise, the
ring at the kit's sf corner and at the corner crossings, a held band's
drift over supply and temperature, and CI's time (2553 s against its
30-minute aim).

## Commands

    make test    # cells, synthesis, pytest, the layout, `signoff run` on each configuration in signoff/, then signoff/pending
    .ci/run      # CI: checks the tools, installs the Python packages, runs make test and prints each part's time

Both need ngspice, xschem, Magic, Icarus (iverilog, vvp), Yosys with
read_slang, OpenROAD and KLayout, OpenROAD-flow-scripts under FLOW_HOME
(/opt/orfs/flow unless set), the SKY130 kit under PDK_ROOT (/opt/pdk unless
set) and `signoff` on the machine, and install the Python packages of
requirements.txt; `.ci/run` stops with a message where one is missing and
passes with an empty HOME. `make test` runs pytest and the benches on every
core (`JOBS` sets how many). The Makefile's opening comment lists its other
targets, and each page under doc/ gives the commands of its own benches.

## Sign-off

The project needs `signoff`, the sign-off tool installed on its machines.
It judges every figure against the specification's locked limits
(signoff/hipq.limits.toml and signoff/hipq_ring.limits.toml, exact copies
of the lock) and the project's own rows, and it checks that each planted
fault is caught. Only its last line, SIGNOFF PASS, is signed off. A row
that is open stands in signoff/pending with its reason, and CI prints that
list at its end. In CI's run of bc4a08c, signoff/hipq_ring.toml ended
SIGNOFF PASS (DRC, LVS, extraction, the drawn bench and both layout faults
caught), and signoff/hipq.toml ended SIGNOFF OPEN, with every open row in
signoff/pending and its three faults caught. HIPQ is not signed off.
