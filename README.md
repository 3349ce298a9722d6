# HIPQ: a quadrature receive-clock PLL in SKY130

HIPQ makes the receive clock of a multi-lane SerDes chip: 500 to 800 MHz in
four phases (0, 90, 180, 270 degrees) from a 50 MHz reference at N = 10 to 16,
each phase driving four lane loads of 200 fF, in SKY130 at 1.8 V. Its
oscillator is a two-stage differential ring whose delay cells each carry a
cross-coupled latch: the latch's hysteresis lets two stages close the ring, so
quadrature comes straight from the oscillator. A five-bit band bank covers the
range at every corner with Kvco/f held near 0.10 per volt, so one pump and one
filter serve every band.

The whole loop runs in transistors and locks at every corner; the control
logic (hipq_ctrl, SystemVerilog) calibrates and watches it; a real-number
model of each block, fitted per band at each corner from block simulations,
closes the loop around that logic for cold start, relock and the logic's own
bench; a jitter estimate comes from the ring's impulse sensitivity and device
noise. The quadrature bench, the drawn ring and the logic's OpenROAD flow
are not built yet; signoff/pending lists them with every row not met.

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
| hipq_ctrl | rtl/hipq_ctrl.sv and rtl/ | sequencer, registers, lock, loss of lock, loss of reference (docs/logic.md) |
| model | model/ | real-number SystemVerilog model of each analog block, read from a fit file (docs/model.md) |

docs/integration.md gives the ports, the logic's pins and registers, the
model's fit file and the loop values; docs/review.md maps each finding of
the design reviews (R1 to R10, L1 to L10) to its test or run;
docs/failures/ keeps a note for each design failure met. Each block has its
page: docs/pump.md, docs/pfd-bias.md, docs/ring.md, docs/qbuf.md, docs/div.md,
docs/logic.md, docs/model.md, docs/loop.md, docs/jitter.md.

## Results

All figures below come from schematic runs (xschem cells with junction
areas and wire estimates; no layout exists yet), made by `signoff run
signoff/hipq.toml` in CI's clean-clone run of 2026-12-20 (`make test`), unless
a row names another run. Nothing here comes from the model, which is not built
yet.

Ring bench (hipq_ring with hipq_qbuf and the lane loads, every band at five
control points and both rails, one ngspice process a corner):

| corner | fmin_mhz (max 500) | fmax_mhz (min 800) | overlap_pct (min 5) | rail stalls | start fails | Kvco/f per V |
|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | 285.5 | 1413.9 | 7.42 | 0 | 0 | 0.090 to 0.112 |
| ss_hot (1.71 V, 125 C) | 185.6 | 1063.6 | 6.14 | 0 | 0 | 0.088 to 0.109 |
| ff_cold (1.89 V, -40 C) | 442.3 | 1868.6 | 8.32 | 0 | 0 | 0.086 to 0.111 |

Divider bench (N = 10, 11, 15, 16 at 1.3 x the ring's fastest frequency, band
31 with the control at the top rail):

| corner | ring's fastest | divider clock | wrong counts |
|---|---|---|---|
| tt | 1476.3 MHz | 1919.2 MHz | 0 |
| ss_hot | 1109.7 MHz | 1442.6 MHz | 0 |
| ff_cold | 1943.9 MHz | 2527.0 MHz | 0 |

Loop bench (the whole transistor loop, N = 16, 800 MHz, from the band that
calibration keeps and the control voltage found by the bench's own ring run,
about 2 ns of phase error at the start, 2.5 us; figures from the last 20 and
40 reference cycles):

| corner | band kept | vctl preset / at the end | first fb edge after its ref edge | lock_err_ps (max 30) | ref_spur_dbc (max -32) | power_mw (max 20, tt) |
|---|---|---|---|---|---|---|
| tt | 21 | +0.344 / +0.323 V | +1.64 ns | 6.32 | -68.7 | 15.76 |
| ss_hot | 28 | -0.118 / -0.164 V | +1.91 ns | 13.94 | -50.3 | 15.25 |
| ff_cold | 12 | +0.262 / +0.256 V | +1.45 ns | 1.81 | -67.1 | 16.31 |

lock_typical and lock_corners are met at every corner, from the
all-transistor loop. At ss_hot the search keeps band 27, which needs
+0.78 V; the check (both ends of the window with 2 % to spare) moves it to
band 28, as the logic will.

Power at tt by block (loop bench log, last 40 reference cycles): qbuf with the lane loads 13.74 mW, ring 1.27 mW, divider 0.34 mW, pump 0.19 mW, bias 0.12 mW, PFD 0.11 mW.

Other figures, from the blocks' design decks (benches/blocks/, schematic,
design aids and no sign-off rows): pump current 28.8 uA a side at trim 2 and
I x R within -4.9 % / +5.3 % over corners (docs/pump.md); PFD reset pulse
209 to 233 ps at tt, 250 to 284 ps at ss_hot (over its 250 ps budget, listed
in signoff/pending), 162 to 181 ps at ff_cold (docs/pfd-bias.md); bias
currents 9.7 to 10.2 uA (docs/pfd-bias.md); a held band moves about 14 %
across the supply and temperature swing (docs/ring.md; listed). The
behavioural loop (benches/behavioural_loop.sp) settles a 2 ns step to 30 ps
in 1.5 to 2.1 us over loop gains 0.66 to 1.58.

That run ended `SIGNOFF OPEN`: lock, spec and goals as listed, the band-bank
fault caught (band_overlap read -100 on the faulted copy), and every miss on
signoff/pending. CI took 3299 s on 8 cores, over its 30-minute aim: the loop
bench is about 40 minutes a corner (the three corners run side by side), and
the fault reruns the ring bench for another 14 minutes.

Not measured yet, each on signoff/pending: cold start, relock, bandwidth and
peaking (model), jitter (estimate), quadrature (mismatch bench), the model's
agreement, the logic's bench and the flow's slack.

The two plots below were drawn by scripts/plots.py from the tt run folders
of that same CI run (ring bench and loop bench, schematic).

![tuning curves](docs/plots/tuning_tt.png)
![lock transient](docs/plots/lock_tt.png)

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
