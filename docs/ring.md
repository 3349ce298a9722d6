# hipq_ring: the two-stage latched ring

`cells/hipq_ring.sch`, ports `vdda vss vcp vcn band[4:0] ip in qp qn`.
116 devices (ring core, band bank, start stacks, first buffers; 20 of them
MIM capacitors), under the 150 the layout is allowed.

## Topology

Two differential delay cells close the ring; the wires from cell 2 back to
cell 1 cross, so the differential loop has one inversion. Each cell follows
the latched delay cell of "1.0 - 2.0 GHz Wideband PLL CMOS Frequency
Synthesizer", section 3.2.1: an inverter pair drives the two outputs, a
cross-coupled latch holds them, and the inverters' strength against the
latch sets the stage's switching point. The latch's hysteresis adds the delay
that lets two stages oscillate, and gives the four phases straight from the
ring.

```
          n2n ──►[inv]──► n1p ──►[inv]──► n2p ─┐
          n2p ──►[inv]──► n1n ──►[inv]──► n2n ─┤ (crossed back to cell 1)
                  latch n1p/n1n   latch n2p/n2n
  rising edges: n1p 0°, n2n 90°, n1n 180°, n2p 270°
  first buffers: ip = not n1n, qp = not n2p, in = not n1p, qn = not n2n
```

- **Inverters** (3.2/0.15 pull-up, 1.6/0.15 pull-down) draw from two source
  nodes, `sp` and `sn`, shared by all four; the **latches** (1.6/0.15,
  0.8/0.15) sit on the rails. Minimum length here: these gates are the ring
  nodes' load, and the top band needs the speed.
- **Source network** between the rails and `sp`/`sn`: always-on devices
  (MPF 4.93/0.3, MNF 2.47/0.3, gates at the rails) keep a ring whose control
  is at either rail running; lvt control devices (MPT 2.23/0.35 on `vcn`,
  MNT 1.12/0.35 on `vcp`) add strength as vctl rises (the "control devices
  that add effective inverter width" of the same section). The network's
  devices have their gates off the ring nodes, so they carry twice the
  minimum length or more against flicker noise at no cost in speed.
- **Start stacks** (two series 0.42/0.15 nfets on each ring node, gated by
  the node and its partner) conduct only while both nodes of a cell are high;
  see below.
- **First buffers**: four identical 2/1 um inverters, one a phase, each
  loading its ring node alike, into `hipq_qbuf`'s input and 20 fF of wire.

Wire estimates: 8 fF on each ring node, 3 fF on every inner net (including
each band capacitor's switch node), 20 fF on each output port.

## Band bank

Each band bit does two things, so that binary weights give near-geometric
steps:

- **strength up**: a scaled copy of the source network, switched in: an
  unstarved pull-up and pull-down (0.42/0.66 and 0.42/1.06 units, weight
  2^j, about 1/26 of the base network a unit) and a control device pair in
  series with its switch (0.42/1.65 and 0.42/2.64 units times 1.3, 1.5,
  1.75, 2.1, 2.5 for bits 0 to 4). Strength alone compresses: each added
  unit counts for less against the inverters' own resistance and the latch.
- **capacitance down**: a kit MIM from each ring node to a switch node, with
  an nfet switch (0.42/0.15 x 2^j) to vss gated by the inverted bit. Removing
  capacitance expands: each unit counts for more as less remains.

The two curvatures cancel closely when both halves span about 2:1. The MIM
units are sized per bit (1.41, 1.29, 1.22, 1.17, 1.15 um squares) so that
each bit's swing, on less off (the off MIM stays in series with its switch
node), is binary; equal units gave 3 % steps on bit 0 and 14 % at the
15 -> 16 carry (`docs/failures/ring-cap-weights.md`). The control devices
grow faster than the unstarved ones with the bit, so that Kvco/f holds
against the compression at the fast bands.

Band 0 is the slowest (all capacitors in, no added strength), band 31 the
fastest.

## Start-up

A two-stage ring has an even number of inversions for a common-mode signal:
cell 1 high on both sides with cell 2 low on both holds itself. Without the
start stacks that state held at band 31 on tt
(`docs/failures/ring-cm-start.md`). The stacks pull a cell whose outputs are
both high down into the latch's high-gain region, where the state cannot
hold; in oscillation both nodes are high together only at the crossing.
They sit on all four nodes alike, since either cell can be the high one.
The ring bench starts every band from that state and six bands from a
250 ns supply ramp.

## Results (schematic, wire estimates, hipq_qbuf and the lane loads)

Ring bench (`benches/ring.py`), window |vctl| <= 0.8 V, rails +-1.8 V
(vcp and vcn at the supply's rails), runs `signoff sim
build/h_ring/cfg.toml ring --corner C` of this revision, with the machine
shared by other simulations (load 6 to 8 on 8 cores); sf from
`benches/corners.toml` (1.80 V, 25 C):

| corner | fmin_mhz | fmax_mhz | overlap_pct | rail_stalls | start_fails | kvco_min to kvco_max (at vctl = 0) | kvco_slope_min to kvco_slope_max (whole window) | wall time |
|---|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | 285.6 | 1417.5 | 7.45 | 0 | 0 | 0.0904 to 0.1114 | 0.0603 to 0.1162 | 3.5 min |
| ss_hot (1.71 V, 125 C) | 185.8 | 1066.6 | 6.19 | 0 | 0 | 0.0895 to 0.1092 | 0.0561 to 0.1155 | 3.6 min |
| ff_cold (1.89 V, -40 C) | 442.8 | 1872.2 | 8.32 | 0 | 0 | 0.0860 to 0.1105 | 0.0642 to 0.1154 | 4.0 min |
| sf (1.80 V, 25 C) | 270.2 | 1386.6 | 7.48 | 0 | 0 | 0.0990 to 0.1183 | 0.0479 to 0.1208 | 3.8 min |

The least local slope sits at the window's ends: on -0.8 to -0.4 V in the
lowest bands (band 0: 0.060 at tt, 0.056 at ss_hot, 0.048 at sf) and on
+0.4 to +0.8 V in the top bands (band 31: 0.068 at tt, 0.066 at ss_hot,
0.064 at ff_cold, where it is the least). The row kvco_slope_low (at least
0.08) is not met at any corner (`docs/failures/ring-kvco-window-ends.md`);
kvco_slope_high (at most 0.12) is met at tt, ss_hot and ff_cold, its
greatest slope on -0.4 to 0 V at band 16. The readings at vctl = 0
(kvco_min, kvco_max, from +-0.4 V) hold inside 0.08 to 0.12.

At tt the steps run 4.1 to 5.1 % through the lower half (6.5 % at the
15 -> 16 carry) and grow to 5.1 to 6.5 % at the top (the capacitive half
dominates once little capacitance is left); each band's own reach is 13 to
16 %, so the least overlap sits at the top carries.

The previous bench (a fresh start at each of 224 points, 2 cycles of
settling and 9 measured, every point at 50 steps a cycle or more) read the
same figures within 0.3 % (its tt run: 285.5 and 1413.9 MHz at the ends,
overlap 7.42) and took 8.8 to 10.7 minutes a corner with the margins it
first had, about 12 at tt with its last (1.6 up, 1.5 down), and about 14 in
CI. This one runs each band as one transient and measures its own
schedule; its readings are within 0.16 % of a run with 40 ns of settling
and 12 measured cycles a point
(`docs/failures/ring-bench-switch-node-drift.md`), and nothing in it reads
the process's name (`docs/failures/ring-bench-process-key.md`). How it
spends its time (tt, 208 s in all):

| ngspice run | what it runs | time points | time |
|---|---|---|---|
| ring_cal | bands 0 and 31 at vctl = 0, schedule 0.55 to 1.8 x tt | two short transients | 5 s |
| ring | 32 bands, one transient each: 14 ns for the off switch nodes, then 7 points (6 for bands 0 and 31) of a settling cycle, 1 ns and 4 measured cycles, 50 steps a cycle at 1.1 x the estimate, windows sized at 1 / 1.1 of it | 122,000 | 152 s |
| ring_retry | only where a swept point fell outside its schedule: its bands again on the calibration's margins | none at tt, ss_hot, ff_cold, sf | |
| ring_start | 32 bands from the common-mode state (2.5 cycles of band 0 to start, a cycle, 4 measured) and 6 supply ramps of 250 ns, each scheduled from its band's swept frequency | 44,000 | 51 s |

On a copy of the project with the band-bank fault applied (bit 3's
capacitors on bit 4; cells rebuilt) the sweep's schedule no longer fits
bands 8 to 23 (code 8 runs 12.6 % below code 7 at vctl = 0): at tt the bench
ran bands 8, 9, 12 to 23 again on the calibration's margins (111 s more, 5.4
min in all) and read overlap_pct -100 and every other figure, rather than
stopping. The fault's own row is the bank bench's, below.

The supply ramp was 1 us. At tt a 1 us ramp started band 31 at 1.27 V of
supply and band 0 at 1.40 V; a 250 ns ramp starts them at 1.43 and 1.59 V,
still inside the ramp, and costs a quarter of the time (six 1 us ramps were
about 130 s of the old bench's run alone). The common-mode start at every
band is the check on the state a ramp could leave behind.

800 MHz at each corner (vctl = 0; vctl for exactly 800 MHz interpolated from
the window points; the ring bench runs above):

| corner | band nearest 800 MHz | f at vctl = 0 | vctl for 800 MHz | band a search keeps | f at vctl = 0 | vctl for 800 MHz |
|---|---|---|---|---|---|---|
| tt | 22 | 810.1 MHz | -0.12 V | 21 | 772.9 MHz | +0.35 V |
| ss_hot | 28 | 808.7 MHz | -0.11 V | 27 | 752.4 MHz | +0.75 V |
| ff_cold | 13 | 806.9 MHz | -0.08 V | 12 | 778.5 MHz | +0.27 V |

At ss_hot the kept band needs +0.75 V, near the window's edge: the top steps
there reach 7.7 %. The sequencer's check (counts at both ends of the window)
moves it up one code.

Bank bench (`benches/bank.py`, codes 0, 1, 2, 4, 8, 16 and 31 at vctl = 0,
loaded as on the ring bench; `signoff sim build/h_ring/cfg.toml bank`),
each bit's step log(f(2^k)/f(0)) against its share 2^k/31 of
log(f(31)/f(0)), deviation in percent of the share:

| corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit_weight_err_pct | wall time |
|---|---|---|---|---|---|---|---|
| tt | -3.58 | -3.62 | -3.78 | -5.83 | -6.75 | 6.75 | 16 s |
| ss_hot | -10.36 | -10.59 | -10.64 | -11.98 | -11.52 | 11.98 | 13 s |
| ff_cold | +3.89 | +4.15 | +4.04 | +1.33 | -1.22 | 4.15 | 20 s |
| tt, fault patch | -3.47 | -3.58 | -3.75 | -54.38 | +32.18 | 54.38 | 16 s |
| ss_hot, fault patch | -10.36 | -10.59 | -10.64 | -59.84 | +28.82 | 59.84 | 13 s |
| ff_cold, fault patch | +3.83 | +4.13 | +4.01 | -47.79 | +36.07 | 47.79 | 20 s |

The fault patch (`tests/faults/band_bank_bit3_caps_on_bit4.patch`, bit 3's
capacitor switches on bit 4's gate line) was applied to a copy of the
project, its cells rebuilt, and the same bench run there. The row
bank_bit_weights holds bit_weight_err_pct to 30 %: 18 points above the
healthy bank's worst (ss_hot) and 18 below the fault's least (ff_cold).

Power near 800 MHz (`benches/blocks/ring_power.sp`, band 21, vctl =
+0.35 V; the ring and hipq_qbuf on their own supplies; four lanes of 200 fF
kit MIM on every phase; `signoff sim signoff/hipq.toml
ring_power --corner C`, runs of this revision):

| corner | f | ring | hipq_qbuf with the lane loads | ck90 after ck0 |
|---|---|---|---|---|
| tt | 800.5 MHz | 1.27 mW | 13.65 mW | 90.4 deg |
| ss_hot | 549.3 MHz | 0.89 mW | 9.27 mW | 90.3 deg |
| ff_cold | 1162.5 MHz | 1.83 mW | 20.00 mW | 90.3 deg |

The ring stays inside its 2.5 mW budget. The earlier figure for qbuf with
the lane loads at tt, 7.26 mW, came from a deck that put one MIM of mult = 4
on each phase, 200 fF where the lanes are 800 fF (the kit's MIM takes mult
only into its mismatch term; `docs/failures/ring-lane-load-mult.md`): it
was below the loads' own C V^2 f of 8.5 mW. With four instances the deck
reads 13.65 mW, beside the 13.5 mW of qbuf's own deck at 800 MHz
(docs/qbuf.md) and inside its 14 mW budget. The ring's frequency did not
move with the load (qbuf's first stage isolates it): the ring figures of
that deck stand.

Held band across the supply and temperature swing on tt
(`benches/blocks/ring_drift.sp`, `signoff sim signoff/hipq.toml
ring_drift --corner tt`, a run of this revision with four lane MIMs a phase:
the search's five binary steps, then the kept band at the other end):

| search at | kept band (f at vctl = 0) | held at | f at the window's edge | 800 MHz inside the window |
|---|---|---|---|---|
| 1.89 V, -40 C | 19 (784.2 MHz) | 1.71 V, 125 C | 684.5 MHz at vctl = +0.8 V | no (14.4 % short) |
| 1.71 V, 125 C | 23 (771.8 MHz) | 1.89 V, -40 C | 880.8 MHz at vctl = -0.8 V | no (10.1 % over) |

The figures equal the earlier run's with one MIM a phase, as the ring's
frequency does not see the load behind qbuf. The ring moves about 14 % at
a fixed band and control between the two ends of the swing; a band's reach
is 13 to 16 %, 3 % of it kept for drift. A lock held through the whole
swing leaves the window: the loss-of-lock path (restart, new search) has to
catch it. A swing that slow is not a 10 us hold, whose drift the review put
under 0.2 %.

## Benches

- `benches/ring.py`: the signoff ring bench (figures fmin_mhz, fmax_mhz,
  overlap_pct, rail_stalls, start_fails, kvco_min, kvco_max,
  kvco_slope_min, kvco_slope_max); arithmetic in `hipq/ringmath.py`,
  tested in `tests/test_ringmath.py`; its own point measurement and
  timeline are tested in `tests/test_ring_schedule.py`. It runs at any of
  the kit's process corners: nothing in it reads the process's name.
- `benches/bank.py`: the bank bench (bit_weight_err_pct and each bit's
  deviation), built from the ring bench's deck functions; the band-bank
  fault's row.
- `benches/blocks/ring_power.sp`, `benches/blocks/ring_drift.sp`: design
  decks, run by `signoff sim signoff/hipq.toml BENCH --corner C`
  at any corner.
- `tests/test_lane_loads.py`: every deck's lane load is 4 x 200 fF of kit
  MIM on every phase.

## Still open

- Kvco/f over the whole window: the least local slope is 0.056 to 0.064
  per V at the three corners (0.048 at sf), against the 0.08 of the
  architecture's budget (HIPQ design review, L5): the lvt control gates fade
  near vctl = -0.8 V, and at the top bands the inverters' own resistance
  takes over near +0.8 V. The fix is the ring's redesign (a V-to-I stage
  with each control device's least overdrive printed); the row
  kvco_slope_low stays unmet until then.
- The top steps (6.5 % at tt, 7.7 % at ss_hot) are larger than the bottom
  ones; the overlap holds, but a smaller capacitive share at the top bits
  would even them.
- The layout's wiring will slow every band (an extracted ring runs at 0.45 to
  0.8 of its schematic): ss_hot keeps 33 % above 800 MHz at the top (1066.6
  MHz), which covers an extracted ring down to 0.75 of its schematic, not
  0.45; ff_cold sits 11 % under 500 MHz at the bottom (442.8 MHz), which a
  slower extracted ring only widens.
- The supply ramp runs at six bands, not all 32 (each costs about as much
  as one band's whole sweep); the common-mode start runs at every band.
