# hipq_ring: the two-stage latched ring (redesign)

`cells/hipq_ring.sch`, ports `vdda vss vcp vcn band[4:0] ip in qp qn`.
149 devices as an extraction counts them (every m unit and finger; MIMs and
resistors included): 20 MIM capacitors, 4 poly resistors, 125 transistors,
each drawn as one gate; the drawn ring's extraction counts the same 149
(Layout, below). The first cut counted 480 (HIPQ design review, L3).
The ring bench prints the count from the netlist it simulates (`devices`).

## Principle

Each delay cell follows the latched delay cell of "1.0 - 2.0 GHz Wideband
PLL CMOS Frequency Synthesizer", section 3.2.1: an inverter pair drives the
cell's two outputs and a cross-coupled latch holds them. The latch's
hysteresis is the extra delay that lets two stages close a ring, so the four
phases come straight from the oscillator; the strength of the inverters
against the latch sets the stage's delay, and the section's control devices
vary that strength. Here the strength is set by a current: the pull-ups
(inverter and latch pfets) draw from one shared node `sp`, fed by pfet
current legs whose bias `vbp` comes from a V-to-I stage on vcp and vcn.

```
          n2n --[inv]--> n1p --[inv]--> n2p --+
          n2p --[inv]--> n1n --[inv]--> n2n --+  (crossed back to cell 1)
                 latch n1p/n1n  latch n2p/n2n
  rising edges: n1p 0, n2n 90, n1n 180, n2p 270 degrees
  first buffers: ip = not n1n, qp = not n2p, in = not n1p, qn = not n2n

  vdda --[legs: base + bits, gate vbp]--+-- sp --> inverter and latch pfets
       --[RB poly]----------------------+
  vcp, vcn --> V-to-I --> vbp (MPR diode)
```

## Devices and sizes (reasons beside each device in the schematic)

| group | devices | sizes | why |
|---|---|---|---|
| inverters | MIP* (pfet, from sp), MIN* (nfet, to vss) | 4/0.15, 3/0.15 | minimum length: the gates are the ring nodes' load and the top band needs the speed; twice the first cut's area for matching; the nfets strong and unstarved, so that the falls take a small share of the period and the frequency follows the legs' current alike in every band |
| latches | MLP* (pfet, from sp), MLN* (nfet) | 2/0.15, 1.5/0.15 | half the inverter (the section's latch-to-inverter ratio for two stages) |
| first buffers | MBFP*, MBFN* | 4/0.15, 2/0.15 | one a phase, alike; twice the first cut's area for matching |
| start stacks | MSA* 2/0.15, MSB*, MSC* 1/0.15 | three nfets a node | see Start-up |
| V-to-I | MCA, MCB (pfet lvt on vcp, vcn) 0.42/0.35; MNA, MNC 2/1 diodes; MNB 0.71/1, MND 1.18/1; MPA, MPE 2/1; MNS (nfet lvt 1/6, gate vdda); RS (xhigh poly 0.35 x 7.7 um); MPR (pfet lvt 20/0.5, the legs' diode) | | below |
| legs | MPL (base, 16 units) and MPL0..4 (2^j units), pfet lvt, 5.2 um a unit, L = 0.5; switches MPS0..4 (pfet 0.15, as wide as their legs) | 83.2 um base | one device a leg, sized by width; a dc gate, so one long finger costs no speed |
| RB | high poly 0.69 x 8.5 um, vdda to sp | about 3.9 kOhm | an uncontrolled share of the low bands' current |
| bank capacitors | CM{1p,1n,2p,2n}_j | MIM 1.55, 2.19, 3.10, 4.38, 6.20 um squares (2.4 um2 x 2^j) | one MIM a node a bit, sized by area |
| plate switches | MK*_j | nfet 0.6 um x 2^j / 0.15 | resistance scaled with the capacitor |
| plate ties | MT*_j | nfet 0.42/0.15, gate band[j] | see Band bank |
| bit inverters | MBP_j, MBN_j | 1/0.15, 0.5/0.15 | bn_j drives the leg switch and the four plate switches |

## V-to-I stage

The legs' reference diode MPR carries a standing current (MNS, an nfet lvt
in triode with its gate at vdda, and RS, a poly resistor, about half each)
plus 0.59 of the vcn pfet's current (MCB, through the diode MNC and MND)
less 0.355 of the vcp pfet's (MCA, through MNA, MNB, MPA and MPE). With the
common mode held at vdda/2 by the pump's CMFB, I(MCB) - I(MCA) is near
linear in vctl (square law); the vcn path's larger gain adds the convexity
that makes the legs' current near exponential over the window, so that
Kvco/f holds from -0.8 to +0.8 V. Every V-to-I device is three units
(MPR, the diode, three times as wide; the standing resistor three resistors
RS1 to RS3): three times the current of its first sizing at the same legs'
current, which took its share of the ring's phase noise at 1 MHz from 61 %
to about a third of that and the jitter estimate at ss_hot from 13.30 to
9.81 ps (doc/failures/ring-vi-noise-scaling.md). MCA and MCB are the shortest lvt pfets
(L = 0.35), whose threshold is lowest: at the window's ends their gates sit
0.45 V (ss_hot) to 0.55 V (ff_cold) below vdda and they keep at least 0.25 V
of overdrive at tt, ss_hot, ff_cold and fs (0.026 V at sf, below); the legs and MPR sit near 0.2 V. The MOS half of the standing
current tracks the control pfets' gain over the corners (Kvco/f steady),
the poly half narrows the bands' spread over the corners
(doc/failures/ring-standing-current-corners.md). The mirrors MNA and MNC
run in weak inversion at the window's far ends (they carry the control
devices' smallest currents); a mirror's ratio holds there, and they are not
counted among the control devices.

After a control step the legs' bias line, and the ring's frequency with
it, settles fastest at the window's low end and slowest at its top: in band
31 at ss_hot, 8 ns after the step's ramp, the point reached by a 1.2 V step
(+0.4 V) reads 0.007 % below its value 52 to 60 ns on, the one reached by a
0.4 V step (+0.8 V) 0.028 % below; out at the rails, where the V-to-I
comes out of saturation, a tail of tens of ns still holds 0.05 to 0.1 % at
8 ns (Benches: The ring bench's schedule). Its slow part, a time constant
of 2 to 3.5 ns, puts a pole near 60 MHz, far above the loop's 1.3 MHz
crossover.

## Band bank

Each bit does two things, so that binary weights give near-geometric steps:

- **strength up**: a leg of 2^j units (pfet lvt, gate vbp) switched onto sp
  by a pfet (gate bn_j). The legs are mirrors of MPR, so every band gets the
  same relative control, and the base leg (16 units) plus RB set band 0.
  Strength alone compresses (each unit counts less as more flows).
- **capacitance down**: a MIM from each ring node to its plate, with an nfet
  switch from the plate to vss (gate bn_j). Removing capacitance expands.
- **defined plate**: an off plate is tied to its own ring node by a small
  nfet (gate band[j], on while the bit is set), so it follows the node's
  mean level and swings inside the rails: no junction pumps it. The first
  cut let off plates float; the ring swung them below vss and they crept up
  for microseconds after every band change
  (doc/failures/loop-ring-plate-creep.md). With the ties, band 16 on tt
  read 599.33 MHz 8 to 14 ns after its start and 599.34 MHz 24 to 39 ns
  after it (a scratch transient of this schematic before its start stacks
  and last V-to-I ratios were set); a run of microseconds,
  where the first cut's creep showed, has not been made on the ring alone:
  the loop bench's next run will show whether its tail is gone.

Band 0 is the slowest (every capacitor in, only the base leg), band 31 the
fastest.

## Start-up

A two-stage ring has an even number of inversions for a common-mode signal:
one cell high on both sides with the other low on both holds itself, and
with the pull-ups starved it held at band 0 and at ss_hot
(doc/failures/ring-starved-cm-start.md). Each node carries three series
nfets: the top one gated by the node's partner, the two below by the other
cell's two first-buffer outputs. They conduct only while the other cell is
low on both sides and the partner is high; in that state they are a
cross-coupled pull-down that lowers the cell and adds latch gain. In
oscillation the other cell's buffer outputs are both high only at that
cell's crossing, when the stack can only pull an already low node to vss.
The ring bench starts every band from the common-mode state and six bands
from a 250 ns supply ramp.

## Inner nets

`n1p n1n n2p n2n` (ring nodes), `sp` (the pull-ups' source), `vbp` (the
legs' bias), `na nc pa` (V-to-I), `s1p s1n s2p s2n t1p t1n t2p t2n` (start
stacks), `xp_0 .. xp_4` (leg to switch), `bn0 .. bn4` (inverted bits),
`c1p_j c1n_j c2p_j c2n_j` for j = 0..4 (plates). `cells/hipq_ring_wires.spice`
puts one wire estimate on each (benches place it on the ring's hierarchical
nodes while the ring is a schematic; a test holds its port list equal to
the netlist's inner nets): 9 fF on each ring node, 4 fF on sp and on each bn
line, 2 fF on the V-to-I nets, 0.5 fF on the stacks' and legs' middle
nodes, and 1, 1, 1.5, 2 and 3 fF on the plates of bits 0 to 4, reckoned
from the planned floorplan of the ring (46 x 52 um; wire lengths of the
plan at 0.10 to 0.12 fF/um in dense routing). The schematic holds no ideal
element.

## Quadrature (HIPQ design review, L1)

### The quad bench

The quad bench (`benches/quad.py`, a signoff command bench, row
`quadrature`; arithmetic in `hipq/quadmath.py`, tested in
`tests/test_quadmath.py` and `tests/test_quad_deck.py`) measures the
quadrature error at the lane loads with the ring at 800 MHz, one mismatch
sample a run.

Circuit: hipq_ring with its inner wire estimates (`benchlib.ring_wires`)
and 20 fF of wire from each output to hipq_qbuf (`benchlib.ring_out_wires`),
hipq_qbuf, the divider's clock input (a 1/2 um kit inverter) on cdiv, and
the lane loads on every phase (20 fF of wire, 4 x 200 fF kit MIM). vcp and
vcn come through 0.14 kOhm of kit poly onto 2 pF of kit MIM each, centred
on vdd/2; the band bits through 1 kOhm of kit poly. Every run starts the
ring from a differential state (`benchlib.ring_kick`).

The bench finds 800 MHz itself for each sample, in one ngspice process
run in pipe mode (`hipq.spice.Session`, tested in `tests/test_spice.py`):
the circuit is read once, so the sample draws its mismatch once, and the
runs follow one another in it, band bits and control set by alter, each
sent once the bench has read the last run's edges. Single-threaded, one
run after another. Before the session, each step was its own process
reading the same circuit text, which drew the same mismatch (a band run
alone and the same run after another band's run in one process gave
804.743 MHz both times at seed 1, and 812.17 MHz at seed 2); the session's
search runs read the same frequencies as those processes, to the printed
0.01 MHz, for seeds 1 to 6 (below).

1. Survey: bands 27 and 28 at vctl = 0, in one block (24 ns runs, steps of
   20 ps at most, frequency over the last 10 ns). On the drawn ring they
   bracket 800 MHz at tt in all 30 of the row's samples (CI's clean-clone
   run of 2026-12-21 at commit 4f820f7: band 27 at 757.6 to 789.4 MHz,
   band 28 at 803.7 to 838.7 MHz), and they count as band runs; where they
   do not bracket it, the geometric line through them gives a first band.
2. Bands: from that band, its neighbour towards 800 MHz, until the band
   nearest 800 MHz on a log scale is bracketed. None at tt; without
   mismatch, three at ff_cold (22, 21, 20) and one at ss_hot (31, the
   bank's top), runs of 2026-12-21 (`signoff sim signoff/hipq.toml quad
   --corner C --samples 0`, 51 s and 29 s).
3. Tune: one run at the control that the design's Kvco/f of 0.10 per volt
   gives (at tt it lands 0.06 to 0.25 % off in all 30 samples). A run
   within 0.1 % is measured at its own control. A run within 0.5 % is not
   followed by another: the secant through it and the band's run at
   vctl = 0 gives the measurement's control, and the measurement run's own
   frequency checks it (800.02 to 800.12 MHz for seeds 1 to 6; the second
   tuning run that this replaces read 799.97 to 800.05 MHz at the same
   control). Otherwise secant steps, at most four runs.
4. Measure: the same band and control, 14 ns to settle, then 12 cycles (11
   whole ones read) at 1/100 of a period a step at most. Each rising edge
   at vdd/2 is refined on the cubic through the four samples about it
   (`hipq.measure.crossings_cubic`, tested in `tests/test_measure.py`). The
   frequency comes from ck0; the four spacings ck0 -> ck90 -> ck180 ->
   ck270 -> ck0 are taken as shares of each cycle's own period and averaged
   over the cycles. The run must lie within 0.5 % of 800 MHz and the
   spacings' standard error under 0.02 degrees, or the bench fails.

Figures: err_deg (the largest |mean spacing - 90|), quad_sp1_deg to
quad_sp4_deg (signed, positive: wider than a quarter period), quad_f_mhz,
quad_band, quad_vctl_v, quad_se_deg, and two that split the error:
quad_ring_err_deg (the same figure at the ring's outputs ip -> qp -> in ->
qn, which ck0, ck90, ck180 and ck270 follow) and quad_qbuf_err_deg (the
largest change that qbuf and the loads make to a spacing).

#### The measurement's settings, and what a sample costs

Until 2026-12-21 the measurement ran 20 ns to settle, then 40 cycles (39
read) at 1/200 of a period a step, with edges on straight lines between
samples, and a sample took seven processes (survey, two band runs, two
tuning runs, the measurement): 53 to 57 s a sample with two samples at
once, the measurement 26 to 30 s of it, and 62 to 149 s a sample in CI's
clean-clone run under a full machine. What each setting needs, from that
run's measurement records of seeds 1 and 6 and their measurement decks
rerun with one setting changed (tt, the drawn ring extracted, at the
band and control the bench had found; ngspice started with the run's own
.spiceinit: failure note "Quad deck rerun by hand without the run's
.spiceinit read another circuit"):

| record | seed 1 err_deg, straight / cubic edges | seed 6 err_deg, straight / cubic edges |
|---|---|---|
| 200 steps a period, 39 cycles after 20 ns (the bench before) | 3.5014 / 3.5013 | 2.8446 / 2.8440 |
| the same record, its first 11 cycles | 3.5010 / 3.5017 | 2.8371 / 2.8431 |
| 100 steps, 11 cycles after 5 / 10 / 14 / 20 ns, straight | 3.5023 / 3.5019 / 3.5016 / 3.5011 | 2.8595 / 2.8593 / 2.8591 / 2.8584 |
| 100 steps, 11 cycles after 5 / 10 / 14 / 20 ns, cubic | 3.5008 / 3.5005 / 3.5003 / 3.4999 | 2.8467 / 2.8470 / 2.8471 / 2.8470 |
| 75 steps, 11 cycles after 14 ns | 3.5051 / 3.4918 (standard error 0.013 / 0.007) | not run |
| 50 steps, 11 cycles after 14 ns | 3.4702 / 3.4797 (standard error 0.028 / 0.022) | not run |

Over CI's 30 records (200 steps), the first 4, 8, 12, 16 and 24 cycles
read err_deg within 0.0080, 0.0081, 0.0070, 0.0053 and 0.0034 degrees of
all 39 (rms 0.0034 to 0.0014): the ring has settled by 20 ns and the
cycles scatter little, so the averaging needs few cycles; against the
spread between samples (sigma 1.46 degrees) none of this counts. The
settling from 5 to 20 ns moves the figure by 0.001 degrees at 100 steps;
14 ns is the search runs' settling (the off bands' switch nodes). At 100
steps the straight-line edges miss by up to 0.015 degrees and beat with
the step grid (failure note "Quad bench: at 100 steps a period,
straight-line edges moved err_deg by up to 0.015 degrees");
the cubic brings them within 0.003 degrees of the 200-step record. At 75
and 50 steps the integration itself moves the figure (the cubic does not
bring it back), so 100 steps a period is the coarsest step kept.

Runs of 2026-12-21 on this machine (other users' runs on it; `signoff sim
signoff/hipq.toml quad --corner tt --samples 6 --out build/sim-quad-X -j 2`,
signoff's fixed seeds 1 to 6; the bench before: build/sim-quad-before,
169 s for the six, 327 s of CPU; the bench now: build/sim-quad-after, 74 s,
137 s of CPU). The figures before equal CI's for the same seeds to the
last printed digit. Band and control are the same in every sample.

| seed | err_deg before / now | quad_ring_err_deg | quad_qbuf_err_deg | quad_f_mhz | wall time (s) |
|---|---|---|---|---|---|
| 1 | 3.5014 / 3.5003 | 3.5222 / 3.5214 | 0.7153 / 0.7174 | 800.095 / 800.036 | 54.9 / 24.1 |
| 2 | 2.1610 / 2.1627 | 2.0054 / 2.0060 | 1.0342 / 1.0368 | 800.155 / 800.088 | 55.4 / 22.7 |
| 3 | 1.8877 / 1.8771 | 2.1411 / 2.1412 | 0.5174 / 0.5126 | 800.118 / 800.054 | 55.1 / 23.2 |
| 4 | 2.2499 / 2.2548 | 1.6327 / 1.6307 | 0.6265 / 0.6389 | 800.079 / 800.021 | 53.5 / 19.7 |
| 5 | 2.6923 / 2.6914 | 2.2884 / 2.2877 | 0.5698 / 0.5700 | 800.182 / 800.115 | 57.0 / 22.3 |
| 6 | 2.8446 / 2.8471 | 2.2565 / 2.2555 | 0.9335 / 0.9359 | 800.084 / 800.024 | 52.6 / 23.5 |

err_deg moves by 0.011 degrees at most (seed 3, in qbuf's share; the
figure at the ring's outputs moves by 0.002 at most). A sample now takes 20 to 24 s,
0.37 to 0.44 of before: reading the circuit 0.7 to 1.2 s, the survey 7.5
to 10.9 s, the tuning run 3.7 to 4.9 s, the measurement 6.7 to 11.6 s.
The row's 30 samples were not rerun with these settings here.

#### Earlier runs (first cut and redesigned schematic, the settings before)

Checks of the measurement itself (seed 1, tt, band 22, vctl = -0.0591 V,
its measurement deck rerun with one setting changed):

| changed | err_deg | f (MHz) |
|---|---|---|
| none (200 steps a period, 40 cycles, 20 ns settle) | 3.269 | 800.66 |
| 400 steps a period | 3.267 | 800.70 |
| 100 steps a period | 3.270 | 800.50 |
| 50 steps a period | 3.173 | 800.02 |
| 80 cycles | 3.256 | 800.86 |
| vctl + 60 mV | 3.282 | 805.75 |
| vctl - 60 mV | 3.250 | 795.55 |
| settle 40 / 60 / 120 ns | 3.256 / 3.246 / 3.230 | 800.85 / 800.97 / 801.20 |
| settle 400 ns (100 steps a period) | 3.202 | 801.44 |

The time step and the averaging cost 0.002 degrees (the standard error of
a spacing's mean is 0.002 degrees over 40 cycles). A frequency 0.6 % off
800 MHz moves err_deg by 0.02 degrees at most, so the residual the bench
allows (0.5 %; at most 0.12 % in the 30 samples below) does not move the
figure. The first cut's off-bit plates creep for microseconds
(doc/failures/quad-plate-creep.md): over 20 to 400 ns the figure falls by
0.07 degrees for this sample; the redesign's defined plate levels remove
that.

Without mismatch (one run a corner, `--samples 0`, schematic), the
systematic error is small and in the ring: ck0 -> ck180 runs wider than
180 degrees at every corner.

| corner | err_deg | sp1 / sp2 / sp3 / sp4 (deg) | at the ring's outputs | band, vctl | f (MHz) | wall time |
|---|---|---|---|---|---|---|
| tt | 0.352 | +0.34 / +0.35 / -0.33 / -0.35 | 0.35 | 22, -0.123 V | 800.33 | 17.5 s |
| ss_hot | 0.589 | +0.53 / +0.56 / -0.49 / -0.59 | 0.519 | 28, -0.104 V | 801.70 | 34.4 s |
| ff_cold | 0.130 | +0.12 / +0.13 / -0.12 / -0.13 | 0.125 | 13, -0.085 V | 800.14 | 39.2 s |
| ss (1.8 V, 25 C) | 0.634 | +0.57 / +0.63 / -0.56 / -0.63 | 0.588 | 25, -0.060 V | 800.51 | 45.3 s |
| ff | 0.202 | +0.20 / +0.19 / -0.20 / -0.19 | 0.201 | 19, -0.146 V | 800.61 | 29.0 s |
| sf | 0.274 | +0.27 / +0.27 / -0.27 / -0.27 | 0.273 | 23, -0.078 V | 800.83 | 34.7 s |
| fs | 0.420 | +0.38 / +0.41 / -0.37 / -0.42 | 0.375 | 21, +0.055 V | 800.72 | 24.4 s |

First cut, 30 mismatch samples at tt (`signoff sim build/... quad --corner
tt --samples 30 -j 1`, signoff's fixed seeds 1 to 30, schematic; the ring
as of the commit that moved its wire estimates out of the schematic):

| figure | mean | sigma | mean + 3 sigma | worst sample | best |
|---|---|---|---|---|---|
| err_deg (at the loads; the row, at most 5) | 3.51 | 1.57 | **8.22** | 7.89 (seed 12) | 1.14 |
| quad_ring_err_deg (at the ring's outputs) | 2.98 | 1.34 | 7.00 | 5.95 | 0.89 |
| quad_qbuf_err_deg (what qbuf adds) | 1.65 | 0.73 | 3.83 | 3.26 | 0.22 |

Each signed spacing spreads with sigma 2.6 to 2.8 degrees about a mean
within 0.8 degrees of zero: the error is random mismatch, mostly the ring's
and its first buffers' (doc/failures/quad-first-cut-mismatch.md). qbuf's
share reaches 3.83 degrees at mean + 3 sigma here, above its 3.5 degree
budget and its own deck's 2.81 (20 samples, stand-in sources): here its
inputs carry the ring's own edges, and the split takes the largest change
to any one spacing. Every sample settled on band 22, at
-0.188 to +0.013 V, 800.15 to 800.95 MHz. A sample took 17.0 to 28.6 s
(mean 19.8 s) with one sample at a time; the 30 took 10.0 minutes. In CI,
signoff runs several samples at once, one a core: an earlier run of the
same measurement (before the two split figures were added) with signoff's
default of every core took 1.9 minutes for the 30, 18 to 37 s a sample,
and gave the same err_deg for every sample.

The HIPQ design review, L1, had 7.3 degrees from 10 samples of a shorter
deck; this bench's 30 samples give 8.22 degrees. The row stays unmet on the
first cut.

Redesigned ring, first schematic (header "redesign": V-to-I stage, tied
off-bit plates; 129 devices in its netlist), the same bench and command,
30 mismatch samples at tt, schematic:

| figure | mean | sigma | mean + 3 sigma | worst sample | best |
|---|---|---|---|---|---|
| err_deg (the row, at most 5) | 3.92 | 1.77 | **9.23** | 7.37 (seed 15) | 1.01 |
| quad_ring_err_deg | 3.66 | 1.71 | 8.79 | 6.64 (seed 15) | 0.39 |
| quad_qbuf_err_deg | 0.99 | 0.42 | 2.25 | 2.08 (seed 8) | 0.32 |

Bands 23 and 24, vctl -0.293 to +0.287 V, 799.68 to 800.44 MHz. A sample
took 17.4 to 29.7 s (mean 23.6 s), the 30 took 11.9 minutes one at a time.
Without mismatch: 0.001 degrees at tt (band 24, -0.182 V, 22 s), 0.001 at
ss_hot (band 28, 41 s), 0.002 at ff_cold (band 16, 47 s). The plates no
longer creep: for seed 1, settling 120 ns in place of 20 ns moved err_deg
by 0.0002 degrees and the frequency by under 1 ppm; 400 steps a period in
place of 200 moved it by 0.004 degrees. The row is still unmet: the
ring's crossing devices are still at the minimum length
(doc/failures/quad-redesign-mismatch.md).

### Where the mismatch comes from

The quad bench's 30 mismatch samples at tt on this schematic (run of
2026-12-21, `signoff sim ... quad --corner tt --samples 30`) read err_deg
mean 3.91, sigma 1.77, mean + 3 sigma 9.21 degrees at the lane loads, and
3.66, 1.70, 8.77 at the ring's outputs (quad_ring_err_deg); what qbuf and
the loads change, 2.25 at mean + 3 sigma.

A sensitivity run split that error by device (a scratch deck, not a bench:
the quad bench's measurement circuit at tt from that run's first sample,
band 24 at vctl = -0.14 V, 807.1 MHz with mismatch off; a 0 V source in
series with the gate of each of the ring's 36 delay-cell, latch, buffer and
start-stack devices, set to +10 mV one device a transient; the four
spacings at the ring's outputs and at the loads, over 17 cycles after
20 ns; 24 in the candidates' runs below). Each device's threshold spread
is the kit's own: pfet_01v8
5.856 mV um / sqrt(WL); nfet_01v8 3.356 mV um / sqrt(WL) times the kit's
geometry factor (0.008 x 8/L + 0.992)(0.035 x 7/W + 0.965)(0.001 x 56/(WL)
+ 0.999), 1.67 at 3/0.15 and 1.40 at 4/0.2: the kit's nfets match worse at
the shortest length than their area says. The four devices of a group
give the same four changes rotated by a quarter turn.

| group | size (um) | sigma(Vt) mV | spacing change per 10 mV, largest of four (deg) | rms spacing error, the group's four devices (deg) | share of the variance |
|---|---|---|---|---|---|
| inverter pfets MIP | 4/0.15 | 7.56 | 2.20 | 2.10 | 56 % |
| inverter nfets MIN | 3/0.15 | 8.35 | 1.17 | 1.31 | 22 % |
| latch pfets MLP | 2/0.15 | 10.69 | 0.57 | 0.81 | 8.5 % |
| latch nfets MLN | 1.5/0.15 | 14.13 | 0.48 | 0.81 | 8.5 % |
| first buffers MBFP, MBFN | 4/0.15, 2/0.15 | 7.56, 11.21 | 0.55, 0.07 | 0.59 | 4.4 % |
| start stacks MSA, MSB, MSC | 2/0.15, 1/0.15 | 11.2, 20.4 | 0.10 | 0.17 | 0.4 % |
| all 36 | | | | 2.80 | |

Drawing 20000 sets of thresholds through these linear sensitivities
(largest of the four spacings' deviations each) gives mean 3.64, sigma
1.69, mean + 3 sigma 8.70 degrees at the ring's outputs, against the
bench's 3.66, 1.70 and 8.77: the linear model holds, and the ring's
mismatch is its delay cells', the inverter pfets' above all. The pfets pull
up from the starved node sp at little overdrive, so a millivolt of their
threshold moves their current, and the edge, most; the start stacks and
the first buffers' nfets hardly count.

At the loads, err_deg's mean + 3 sigma is about 3.1 times the rms spacing
error; qbuf and the loads add about 0.8 degrees rms. The row's 5 degrees
therefore leaves the ring about 1.4 degrees rms, and the aim of 4 about
1.0, against 2.80.

### What resizing buys, and what it costs

Candidates were read with the same deck, one device of each group shifted
(the rest by the quarter-turn symmetry; the full run's linear model agrees
to 0.01 degrees), and their speed with short scratch transients of the same
circuit; none of these is a bench run unless named.

| candidate (changes from the schematic) | f at band 24 (tt) | top band at ss_hot, vctl = +0.8 V | ring rms / linear mean + 3 sigma at the outputs (deg) | outcome |
|---|---|---|---|---|
| none | 807 MHz (-0.14 V) | 1081 MHz | 2.79 / 8.71 | quad bench 8.77 |
| MIP 8/0.3 | 625 MHz | not run | 1.69 / 5.35 | 22 % slower |
| MIP 4/0.3 | about 520 MHz (11 cycles in 21 ns) | not run | not formed | 35 % slower |
| MIP 8/0.15 | no oscillation | | | the latch too weak against the inverters |
| every delay-cell, buffer and start-stack width x 2, legs x 2, RB / 2 | 1220 MHz | not run | 1.89 / 5.93 | power about x 2 at 800 MHz once the bank capacitors are scaled to keep the range (estimate) |
| every delay-cell and buffer device 2W/2L, legs x 2, RB / 2 | 637 MHz | 735 MHz | 1.15 / 3.63 | the top band 32 % short |
| MIP 8/0.3, MLP 4/0.3, MLN 3/0.3, legs x 1.4 | 629 MHz | 784 MHz | 1.33 / 4.23 | the top band 22 % short |
| MIP 8/0.3, legs x 1.6, RB 0.69 x 5.3 um | 803 MHz | 1012 MHz | 1.62 / 5.10 | |
| and MIN 4/0.2, plate switches / 2 | 808 MHz (-0.6 V) | 1102 MHz | 1.56 / 4.92 | |
| and MLN 2/0.2 | 780 MHz (-0.6 V) | 1055 MHz | (about 1.5, estimate) | ring bench at ss_hot: Kvco/f 0.066, least slope 0.059, overlap 4.69 % (doc/failures/ring-quad-long-pfets-kvco.md); quad bench 5.47 deg over 13 samples |
| MIP 6/0.225, MIN 4/0.2, MLN 2/0.2, legs x 1.15, plate switches / 2 | 748 MHz (-0.14 V) | 1040 MHz | (about 1.9, estimate) | ring bench at ff_cold: Kvco/f up to 0.139 in the low bands, 0.077 at band 31's top segment |
| MIN 4/0.2, MLN 2/0.2, plate switches / 2 | (the quad bench's search: band 23 or 24) | 1118 MHz (ring bench) | quad bench: 7.68 at the outputs | quad bench 8.11 deg; ring bench at tt misses Kvco/f by 0.0025 per V (below) |

The trade, from these runs: the inverter pfets hold most of the error, and
their threshold sensitivity grows as their overdrive falls (8/0.3 read 2.5
degrees per 10 mV, 10/0.3 3.5), so they gain only by area at the same or a
lower W/L, which loads the ring nodes; the lost speed comes back only with
more leg current through pull-ups of the same strength, and then the
pull-ups' drop takes the upper bands' legs out of saturation (Kvco/f 0.066
at ss_hot's band 31) or, more lightly done, reshapes Kvco/f over the bands
(0.139 at ff_cold). Scaling the whole ring (every width, the legs, RB and
the bank's capacitors by k) keeps its frequencies, Kvco and headroom and
divides the error by sqrt(k): 5 degrees needs k near 4, about 6 mW of ring
at 800 MHz against 2.5 (estimate from the 1.53 mW run). Within the range,
Kvco and power rows, sizes alone do not reach the row: the inverter pfets'
share needs their overdrive raised (less starving at the same current, a
change to the cell, not a size) or a quadrature correction after the ring.
The one change that held range and overdrive is the nfets' length (the
kit's nfets match better at 0.2 than at 0.15 for the same W/L), paid for
in speed by halving the plate switches, whose drain junctions sit on the
ring nodes at the top bands. It is not in the schematic: at tt it lifts
Kvco/f in the middle bands just past the window's top (below).

### The nfet candidate's runs (not committed)

Inverter nfets 4/0.2, latch nfets 2/0.2, plate switches 0.3 um x 2^j
(0.42 at bit 0); everything else as the schematic. Runs of `signoff sim`
with a private configuration that includes `signoff/hipq.toml` and names
the candidate's xschem netlist, one at a time, schematic with wire
estimates:

| run | figures | rows |
|---|---|---|
| quad, 30 samples at tt (374 s with -j 2) | err_deg mean 3.63, sigma 1.49, mean + 3 sigma 8.11 deg (worst sample 6.42); at the ring's outputs 3.40, 1.43, 7.68; qbuf's change 2.23 | quadrature missed (9.21 before) |
| ring, tt (330 s) | 230.8 to 1397.7 MHz, overlap 10.63 %, stalls 0, start fails 0, Kvco/f 0.1096 to 0.1225, local 0.0969 to 0.1229 (bands 18 to 20, -0.4 to +0.4 V), overdrive 0.173 V, 129 devices | kvco_high and kvco_slope_high missed (at most 0.12) |
| ring, ss_hot (268 s) | 172.6 to 1118.2 MHz, overlap 9.36 %, stalls 0, start fails 0, Kvco/f 0.0974 to 0.1132, local 0.0872 to 0.1139, 129 devices | met, but for the overdrive figure: -0.322 V, the run having straddled a change to the bench's overdrive reading; the same log's operating points give 0.178 V (MPL1, band 31, -0.8 V) by the present reading, not rerun |
| ring, ff_cold (410 s) | 339.7 to 1814.8 MHz, overlap 9.35 %, stalls 0, start fails 0, Kvco/f 0.1035 to 0.1187, local 0.0848 to 0.1188, overdrive 0.188 V, 129 devices | met |
| bank, tt / ss_hot / ff_cold (24, 20, 31 s) | bit_weight_err_pct 11.77 / 13.76 / 11.97 | met |

Not run on it: ring power, the divider at 1.3 x its top, sf and fs.
Moving its Kvco/f back inside the window at tt (RB's share, or the legs'
headroom) needs another round of ring runs at three corners.

### Fourth attempt: candidates (HIPQ design review, L1)

Three resizings had missed the row (above): sizes alone cost the Kvco/f or
the power rows. The fourth attempt changes the design. Each candidate was
first built as a scratch netlist and run, before the schematic changed,
with the ring nodes' wiring set to the drawn ring's extracted 33.5 fF in
the wire estimates (the third drawing's figure), the rest as the schematic:
the quad bench's 30 samples at tt (`signoff sim signoff/hipq.toml quad
--corner tt --samples 30 --schematic`, signoff's fixed seeds; the seeds
draw different devices on different netlists, so the candidates compare as
samples, not sample by sample), short scratch transients for band 31 at
ss_hot (+0.8 V), and the ring_power deck with the same wiring for power. On
that bench the third sizing reads 8.36 to 8.38 degrees (two runs), against
7.56 on its drawing: the figures below compare with 8.4, not 7.56. What was
not run for a candidate is marked so. Runs of 2026-12-22, 18:55 to 20:25.

| candidate | quad err_deg at mean + 3 sigma (mean, sigma) | band 31 at ss_hot, +0.8 V | ring power near 800 MHz, tt | devices | outcome |
|---|---|---|---|---|---|
| third sizing (the drawn ring before) | 8.38 (3.45, 1.64) | 796.4 MHz | 1.87 mW at 781 MHz | 149 (131 with the V-to-I's units as single gates) | |
| (a1) sp split per cell, each cell with its own legs and RB at half width (legs and RB x 1.10 to keep the tuning curve) | 5.94 (2.64, 1.10) | 807.4 MHz | 1.98 mW at 788 MHz | 143 | start from the common-mode state at tt, bands 0 and 31, and Kvco/f near vctl = 0 (0.100 per V) as before (scratch runs) |
| (a2) a long current source for each ring node, biased from the bank's legs through two mirrors | not run | | 1.9 mW at 326 MHz | 138 | starved: band 27 at 326 MHz (doc/failures/ring-split-source-per-side-starved.md) |
| (a2') the same sources driven hard into triode (a supply node a side, 0.2 V above sp) | 5.42 (2.52, 0.97) | 862.0 MHz | 2.96 mW at 835 MHz | 138 | band 0 at ff_cold, -0.8 V, did not oscillate in 24 ns; not followed |
| (b) pull-ups at a higher overdrive at the same current | | | | | covered by the three resizings above (What resizing buys) and by a2', the higher-overdrive case |
| (c) the whole delay cell, its first buffers and start stacks, the legs, RB and the bank scaled by k = 3 | 4.79 (2.02, 0.92) | 1195.9 MHz | 3.90 mW at 793.5 MHz | 149 | +2.0 mW of ring power |
| (d) first buffers averaging adjacent phases (two half inverters a phase), start inverters kept small | 7.85 / 6.24 / 7.36 (three interpolator sizes) | 781 / 721 / 752 MHz | 2.16 / 2.63 / 1.95 mW | 147 | averages the fast edges; its own mismatch and slow edges double qbuf's share (doc/failures/ring-quad-interpolating-buffers.md) |
| (a1) and (c): sp split per cell, the cell scaled by 3 (built and drawn; not adopted, below) | 3.29 (1.47, 0.61) | 1278.5 MHz | 4.06 mW at 796.4 MHz | 147 | below |

The V-to-I was taken apart as its own candidate (a current flat over
temperature and supply, control devices well over threshold): no ordinary
device keeps 0.15 V of overdrive at the window's weak end cold and slow;
a native nfet pair held the ring within +-5.0 % over temperature and supply
at tt (band 16, vctl = 0; +-5.5 % at ss, +-5.1 % at ff) but made Kvco/f
follow the poly corner (0.043 to 0.160 per V over the corners and
crossings) and needs 3.3 V devices the drawing does not have
(doc/failures/ring-vi-control-overdrive-thresholds.md). It was not
adopted: the V-to-I keeps its circuit, and the drift, the sf overdrive and
the crossings stay listed.

Why (a1) and (c) add. The spacings' errors at the ring's outputs are each
edge's own (CI's 30 samples of the third drawing: adjacent spacings
correlate at -0.46, as independent edge errors give -0.5). With one shared
sp, two cells' rising edges overlap in time and divide its current, so a
threshold step in one pull-up moves current, and time, between the cells'
edges; with a source node for each cell, each cell's edge draws on its own
reservoir (sp1 and sp2 swing about 90 mV a cycle against sp's 22 mV) and a
pull-up's threshold moves only its own edge: sigma fell from 1.64 to 1.10.
Scaling by k divides every device's threshold spread by sqrt(k) at the
same frequencies (the ring nodes' fixed wiring then weighs less, so the
ring runs faster and 800 MHz moves from band 27 to band 22 at tt): 8.38 to
4.79 at k = 3, 0.57 of it, sqrt(1/3) being 0.58. Together 3.29 degrees,
0.39 of the third sizing's figure on the same bench.

What it costs: the ring's power at 800 MHz about doubles (1.87 to 4.06 mW
on that bench), the drawing grows, and the tuning range widens at the top
(band 31 at ss_hot 1278.5 MHz on that bench), so the upper bands' steps
grow: the least overlap at ss_hot fell to 5.03 % on the schematic (ring
bench, `--schematic`, run of 20:20, the wiring at 33.5 fF a node; bands 28
to 30), against 8.77 % before. The V-to-I's units of seven devices became
seven single gates (14 devices fewer), which paid for the second cell's
legs (12 more): 147 devices.

### Fourth attempt: the drawn ring, and why it was not adopted

The design (a1 and c) was built as a schematic and drawn: each cell's
pull-ups on their own node (sp1, sp2); inverters 12/0.15 and 9/0.15,
latches 6/0.15 and 4.5/0.15, first buffers 12/0.15 and 6/0.15, start
stacks 6/0.15 and 3/0.15; each cell's legs MPLa, MPLb 124.8/0.5 (lvt) and
7.8 x 2^j um bit legs with switches as wide; RBa, RBb 0.69 x 6.67 um; MIMs
2.68 to 10.74 um squares, plate switches 1.2 x 2^j um; the V-to-I's
circuit unchanged, its units single gates but MCA and MCB. The layout
script cut the core's sp track at the axis, drew the legs twice (a set on
the bottom rail, b set above it, the same shape) with the channel carrying
sp1 and sp2, and took the bank's row pitch from bit 4's switch (doc/
failures/layout-ring-via-off-grid.md: one DRC slip on the way).
signoff/hipq_ring.toml's run of 2026-12-22 20:26 on it: DRC clean in both
decks, LVS matched, 147 devices, 14679.3 um2 (133.2 x 110.2 um, against
8781.3), both faults caught (re-aimed); drawn bench fmax 1457.60 / 1158.18
/ 1980.32 MHz and fmin 193.23 / 145.15 / 288.28 MHz (tt / ss_hot /
ff_cold). The extraction puts 58.7 to 60.1 fF of wiring on each ring node
(about 24 fF of it to the node's own MIM plates), 120.9 and 130.3 fF on
sp1 and sp2, 115.4 fF on vbp; n1p and n2p carry 1.3 fF more than n1n and
n2n (0.25 fF on the third drawing). Its sources are kept as a patch,
doc/ring-fourth-attempt.patch (schematic, wire estimates, layout script
and its README, the ring_power deck's band, the three ring faults), which
applies to the commit that adds it.

Runs on that drawing, extracted, in the models configuration (`signoff
sim signoff/hipq.toml BENCH --corner C`, 2026-12-22 20:27 to 20:50, up to
nine simulations at once):

| bench | figures | against |
|---|---|---|
| quad, tt, 30 samples (seeds 1 to 30) | err_deg mean 1.76, sigma 0.715, mean + 3 sigma **3.91** deg (worst sample 3.18); at the ring's outputs 3.38; qbuf's change 1.97; bands 23 and 24, vctl -0.257 to +0.274 V | row 5 (met), aim 4 (met) |
| quad, tt, 30 samples, `--seed 2` | mean 2.10, sigma 0.930, mean + 3 sigma **4.89** deg (worst 4.21); ring's outputs 4.01; qbuf's 1.91 | row 5 (met), aim 4 (missed) |
| ring, tt | 193.4 to 1457.1 MHz, overlap 10.12 %, stalls 0, start fails 0, Kvco/f at vctl = 0 0.1094 to **0.1422**, local 0.0959 to **0.1425**, overdrive 0.184 V, 147 devices | Kvco rows 0.08 to 0.12: missed |
| ring, ss_hot | 145.2 to 1156.8 MHz, overlap 6.75 %, stalls 0, start fails 0, Kvco/f 0.0942 to **0.1231**, local 0.0902 to **0.1236**, overdrive 0.189 V | missed |
| ring, ff_cold | 288.2 to 1980.1 MHz, overlap 11.55 %, stalls 0, start fails 0, Kvco/f 0.1116 to **0.1486**, local 0.0930 to **0.1491**, overdrive 0.198 V | missed |
| ring_power, tt (band 23, vctl = +0.40 V) | 807.5 MHz; ring 4.50 mW, qbuf with the lane loads 13.78 mW; ck90 90.46 degrees after ck0 | the loop's 16.5 mW would be about 19.0 (estimate): under 20, over the 18 aimed at |
| ring_drift, tt | nominal band 23 (768.06 MHz), drift_pct **14.57** (-14.57 % at 1.71 V, -40 C; +11.71 % at 1.89 V, 125 C) | 5 (doc/failures/ring-drift-scaled-ring.md) |
| div, ff_cold (schematic with the ring nodes at 33.5 fF, run of 20:16) | 0 wrong counts at 2985.5 MHz (1.3 x 2296.5 MHz, band 31 at the rail) | met |

Band 31 at ss_hot reaches 1156.8 MHz at +0.8 V (44.6 % over 800 MHz,
against the 6 % that calibration needs), and band 0 at ff_cold 288.2 MHz
(at most 450). Not run on it: the model, loop, jitter and bank benches,
sf, fs and the crossings; `make loop-full` was started and stopped once the
Kvco/f figures were read.

Why Kvco/f rose. The local Kvco/f peaks in the middle bands (tt: 0.1426 at
band 12, 0 to +0.4 V) and is least at band 31's top segment (0.0959) and
band 0's bottom one (0.1055): the third drawing's shape, 0.0925 to 0.1172,
stretched from a band-to-band ratio of 1.27 to 1.49, with every corner's
readings to match (0.0902 to 0.1491 over the three, a ratio of 1.65 against
the window's 1.5). Each cell's rising edge now draws only on its own
cell's legs and sp node, so the rises, which the legs' current sets, take
a larger share of the period against the unstarved falls and the latches'
fixed delays; the frequency then follows the current more closely, most in
the middle bands, where neither RB's uncontrolled share (the low bands) nor
the legs' headroom (the top bands) holds it down (the mechanism of doc/
failures/ring-extracted-kvco-high.md, and in stronger form the starving of
doc/failures/ring-split-source-per-side-starved.md).

A retune was tried with scratch transients on the schematic with the
drawing's extracted wiring on its nets (ring_power deck's single points at
tt, 2026-12-22 20:50 to 20:55; band 12 from 0 to +0.4 V, band 31 from +0.4
to +0.8 V): as drawn 0.1315 and 0.0831 per V (ratio 1.58 on the
schematic); legs and MPR 1.5 times as wide (their overdrive lower, more
headroom) with the V-to-I's gains at 0.85, 0.1100 and 0.0755 (1.46); RB
1.5 times as long with the gains at 0.85, band 31 0.0784 (band 12 not
read); both with the gains at 0.80, 0.1135 and 0.0761 (1.49); a MIM from
each cell's source node to vss, as a reservoir for its edges (runs of 21:01
to 21:03), 0.5 pF: 0.1247 and 0.0820 (1.52), 1 pF: 0.1185 and 0.0818
(1.45), with band 12 at vctl = 0 3.8 and 9.7 % faster. None brought
the ratio near the 1.27 of the third drawing, and none fits 0.08 to 0.12
over the corners (doc/failures/ring-split-cell-kvco.md); rows met before
must stay met, so the fourth attempt's
ring was not adopted and the third drawing stays (quadrature listed).

What it shows for a fifth attempt: the quadrature row is reachable (3.91
and 4.89 degrees on two draws, extracted) with the cells' sources split and
the cell scaled by 3, at about 19 mW; what is missing is a Kvco/f that
holds over the bands with the split source: a V-to-I whose gain falls in
the middle bands, or a fixed, uncontrolled share that follows the band
(for example an RB a cell switched with the bits), to be found with the
ring bench before the layout.

### The third drawing's second draw of samples

The drawn ring (third sizing), extracted, with a second draw of 30 samples
(`signoff sim signoff/hipq.toml quad --corner tt --samples 30 --seed 2`,
run of 2026-12-22 20:55, about 5 minutes with four samples at once): err_deg mean
3.85, sigma 1.34, mean + 3 sigma 7.86 degrees (worst sample 6.48); at the
ring's outputs 7.36 (up to 7.24); qbuf's change 2.93 (up to 2.43); bands
27 and 28. Seeds 1 to 30 read 7.56 in CI.

## Results: the drawn ring in the models configuration (extracted)

signoff/hipq.toml gives hipq_ring its layout (build/layout/hipq_ring.gds,
made by `make layout`), so every bench of the models configuration
simulates the ring as Magic extracts it (capacitance only) with the other
blocks as schematics; the benches then put no inner wire estimates beside
it. The sizing is the schematic's now (cells/hipq_ring.sch; the V-to-I's
gains at 0.88 of the previous sizing's, RB 10 um, MPR 57 um:
doc/failures/ring-extracted-kvco-high.md). Runs `signoff sim
signoff/hipq.toml BENCH --corner C` of 2026-12-21, 08:54 to 09:45, up to
eight simulations at once (sf and fs from benches/corners.toml); CI's
clean-clone run of the same day (2953 s) read the same figures at tt,
ss_hot and ff_cold, and the bank bench at its other corners (8.29 % at
ss_hot, 4.00 % at ff_cold):

| corner | fmin_mhz | fmax_mhz | overlap_pct | rail_stalls | start_fails | kvco_min to kvco_max | kvco_slope_min to kvco_slope_max | ctl_vov_min_v | devices |
|---|---|---|---|---|---|---|---|---|---|
| tt | 211.3 | 1047.6 | 11.25 | 0 | 0 | 0.1050 to 0.1154 | 0.0925 to 0.1172 | 0.180 | 149 |
| ss_hot | 157.6 | 824.5 | 8.77 | 0 | 0 | 0.0938 to 0.1041 | 0.0837 to 0.1048 | 0.185 | 149 |
| ff_cold | 312.8 | 1382.8 | 10.44 | 0 | 0 | 0.0985 to 0.1135 | 0.0836 to 0.1141 | 0.195 | 149 |
| sf (1.80 V, 25 C) | 195.0 | 967.1 | 9.29 | 0 | 0 | 0.0942 to 0.1029 | **0.0788** to 0.1056 | **0.026** | 149 |
| fs (1.80 V, 25 C) | 231.1 | 1108.4 | 10.52 | 0 | 0 | 0.0996 to 0.1145 | 0.0819 to 0.1147 | 0.219 | 149 |

The local Kvco/f holds 0.08 to 0.12 over the whole window in every band at
tt, ss_hot and ff_cold (least at band 31's top segment and band 0's bottom
one, greatest in the middle bands between 0 and +0.4 V); at sf the vcn
control pfet (X97 in the extraction, MCB) keeps 0.026 V of overdrive at
band 0, -0.8 V, and the bottom segment falls to 0.0788 (listed:
kvco_slope_sf). The least overdrive at the three corners of the
specification is MPR's and the legs' (0.180 to 0.195 V).

Other benches on the extracted ring (same runs):

- bank (tt): bit_weight_err_pct 4.15 (bits 0.67, 0.87, 0.49, -1.82,
  -4.15 %); the schematic read 11.73: on the drawing the fixed wiring
  capacitance of each node evens the capacitive half's steps.
- quad (tt, 30 samples): 7.57 degrees at mean + 3 sigma (mean 3.20, sigma
  1.46) against 5; the ring's outputs alone up to 7.55, hipq_qbuf's share
  up to 2.10 (listed: hipq:spec:quadrature).
- div: 0 wrong counts at 1129.2 MHz (ss_hot, 1.3 x 868.6) and 1896.1 MHz
  (ff_cold, 1.3 x 1458.6); clock edge to fb edge 181.8 and 116.7 ps.
- ring_power deck (tt, band 27, vctl = +0.26 V): 800.3 MHz, ring 2.08 mW
  with its V-to-I (budget 2.5 mW), hipq_qbuf with the lane loads 13.65 mW,
  ck90 90.1 degrees after ck0.
- jitter (ss_hot, estimate): rj_ps 10.0 (row: 12), the ring's L(1 MHz)
  -92.4 dBc/Hz (budget -94, listed: ring_phase_noise).
- model: cold start 17.6 / 19.1 / 12.3 us, relock 2.08 / 2.56 / 1.78 us,
  bandwidth 1.85 to 2.12 / 1.49 to 1.77 / 1.96 to 2.18 MHz, peaking 1.00 /
  0.97 / 1.17 dB, logic_failures 4 / 4 / 0 (tt / ss_hot / ff_cold; model
  fitted from block runs on the extracted ring).
- loop (2.2 us of transistor loop, N = 16, 800 MHz): lock_err_ps 2.29 /
  3.80 / 3.64, agree_err_pct 5.74 / 12.59 / 11.25, fit_ferr_pct 0.029 /
  0.033 / 0.016, settled 0.84 / 1.18 / 1.18 us after the close, vctl
  +0.26 / +0.44 / +0.56 V; wall time 27 / 21 / 35 minutes on a busy
  machine.

800 MHz at each corner: the loop bench locked in band 27 on tt (778.0 MHz
at vctl = 0 in the ring bench's table), band 31 on ss_hot (768.3 MHz) and
band 19 on ff_cold (752.9 MHz; band 20 reads 790.8 MHz), at the control
voltages above.

Extracted against schematic, band by band (vctl = 0; the extracted runs
above against `signoff sim signoff/hipq.toml ring --corner C --schematic`,
the schematic with its inner wire estimates, runs of 2026-12-21 09:10 to
09:30; table made by `scripts/ring_ratio.py` from the two runs'
ring_table.csv):

| band | tt extracted MHz | tt schematic MHz | tt ratio | ss_hot extracted MHz | ss_hot schematic MHz | ss_hot ratio | ff_cold extracted MHz | ff_cold schematic MHz | ff_cold ratio |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 228.9 | 255.3 | 0.897 | 169.1 | 186.1 | 0.909 | 339.5 | 382.5 | 0.888 |
| 1 | 239.9 | 267.7 | 0.896 | 177.6 | 195.6 | 0.908 | 354.4 | 399.7 | 0.887 |
| 2 | 251.4 | 281.6 | 0.893 | 185.9 | 205.4 | 0.905 | 371.0 | 420.0 | 0.883 |
| 3 | 263.0 | 294.7 | 0.892 | 195.0 | 215.6 | 0.904 | 386.7 | 437.8 | 0.883 |
| 4 | 275.9 | 310.3 | 0.889 | 203.9 | 226.2 | 0.902 | 405.9 | 461.7 | 0.879 |
| 5 | 288.1 | 324.4 | 0.888 | 213.6 | 237.3 | 0.900 | 422.0 | 480.4 | 0.878 |
| 6 | 301.4 | 340.5 | 0.885 | 223.4 | 249.0 | 0.897 | 440.7 | 503.4 | 0.875 |
| 7 | 314.5 | 355.5 | 0.885 | 234.0 | 261.0 | 0.897 | 457.8 | 523.0 | 0.875 |
| 8 | 329.7 | 375.1 | 0.879 | 243.6 | 273.1 | 0.892 | 482.1 | 555.2 | 0.868 |
| 9 | 343.7 | 391.5 | 0.878 | 254.9 | 286.2 | 0.890 | 499.9 | 576.5 | 0.867 |
| 10 | 358.9 | 410.7 | 0.874 | 266.3 | 300.4 | 0.886 | 521.0 | 603.8 | 0.863 |
| 11 | 374.0 | 428.6 | 0.873 | 278.8 | 315.0 | 0.885 | 540.0 | 626.4 | 0.862 |
| 12 | 391.9 | 451.2 | 0.869 | 291.4 | 330.5 | 0.881 | 566.2 | 660.1 | 0.858 |
| 13 | 408.2 | 470.7 | 0.867 | 305.0 | 346.7 | 0.880 | 586.3 | 684.4 | 0.857 |
| 14 | 426.3 | 494.3 | 0.863 | 319.1 | 364.5 | 0.875 | 610.9 | 717.1 | 0.852 |
| 15 | 444.4 | 515.9 | 0.861 | 334.3 | 382.7 | 0.873 | 632.8 | 743.2 | 0.852 |
| 16 | 467.0 | 548.0 | 0.852 | 346.0 | 399.2 | 0.867 | 673.6 | 803.0 | 0.839 |
| 17 | 486.5 | 572.4 | 0.850 | 362.4 | 419.4 | 0.864 | 697.4 | 833.2 | 0.837 |
| 18 | 508.6 | 602.8 | 0.844 | 379.6 | 442.4 | 0.858 | 726.7 | 874.8 | 0.831 |
| 19 | 530.5 | 630.4 | 0.842 | 398.2 | 465.7 | 0.855 | 752.9 | 907.6 | 0.829 |
| 20 | 557.0 | 667.8 | 0.834 | 417.3 | 491.8 | 0.849 | 790.8 | 962.8 | 0.821 |
| 21 | 581.2 | 699.2 | 0.831 | 438.2 | 518.8 | 0.845 | 818.9 | 999.3 | 0.819 |
| 22 | 609.7 | 739.4 | 0.825 | 461.0 | 550.2 | 0.838 | 855.5 | 1052.4 | 0.813 |
| 23 | 637.2 | 775.5 | 0.822 | 485.4 | 582.2 | 0.834 | 886.9 | 1093.5 | 0.811 |
| 24 | 674.3 | 831.3 | 0.811 | 509.1 | 617.0 | 0.825 | 944.7 | 1184.5 | 0.798 |
| 25 | 705.3 | 874.4 | 0.807 | 536.9 | 655.1 | 0.819 | 979.6 | 1233.2 | 0.794 |
| 26 | 741.8 | 931.6 | 0.796 | 566.9 | 700.9 | 0.809 | 1025.0 | 1307.1 | 0.784 |
| 27 | 778.0 | 983.0 | 0.791 | 600.1 | 747.8 | 0.803 | 1065.0 | 1363.4 | 0.781 |
| 28 | 825.7 | 1059.3 | 0.779 | 636.4 | 804.2 | 0.791 | 1129.4 | 1469.9 | 0.768 |
| 29 | 867.2 | 1122.5 | 0.773 | 675.5 | 863.1 | 0.783 | 1173.8 | 1537.3 | 0.764 |
| 30 | 918.7 | 1210.0 | 0.759 | 719.9 | 937.2 | 0.768 | 1235.1 | 1644.3 | 0.751 |
| 31 | 968.7 | 1288.4 | 0.752 | 768.3 | 1013.3 | 0.758 | 1287.2 | 1724.5 | 0.746 |

The ratio falls from about 0.90 at band 0 to 0.75 at band 31 at every
corner: the extraction's wiring (about 33.5 fF a ring node against the 9
fF of the estimates) weighs most where the least switched capacitance is
left (doc/failures/layout-ring-wire-estimates.md).

CI's clean-clone runs of commits e5fd6e6, 9ca352f and c1cc01a (2026-12-21
23:47 to 2026-12-22 01:59) read the ring bench's figures of the table's
"after" rows in The ring bench's schedule (below) at tt, ss_hot and
ff_cold, and the bank bench 4.15 / 8.29 / 4.00 %.

![tuning curves, tt](plots/tuning_tt.png)

The tuning curves (every band's frequency against vctl at tt, extracted)
were drawn by scripts/plots.py from the tt run folder of a single `signoff
sim` run of the ring bench of 2026-12-21 on the drawn ring. `make plots`
runs the ring and loop benches at tt and redraws this plot and the lock
transient (doc/loop.md).

## Results on the schematic (earlier sizings; wire estimates, hipq_qbuf and the lane loads)

These runs come before the models configuration took the drawn ring, on
the sizings named; they stay as the schematic's record.

With the V-to-I at three times its first current (MNB 0.71 um, MND 1.18
um, RB 8.5 um, MPR 60 um; runs `signoff sim signoff/hipq.toml ring --corner
C` of 2026-12-21, 07:16, three at once with other simulations):

| corner | fmin_mhz | fmax_mhz | overlap_pct | rail_stalls | start_fails | kvco_min to kvco_max | kvco_slope_min to kvco_slope_max | ctl_vov_min_v | devices |
|---|---|---|---|---|---|---|---|---|---|
| tt | 238.9 | 1380.7 | 10.14 | 0 | 0 | 0.1061 to 0.1188 | 0.0934 to 0.1196 | 0.174 | 149 |
| ss_hot | 176.2 | 1080.9 | 8.16 | 0 | 0 | 0.0945 to 0.1093 | 0.0844 to 0.1099 | 0.178 | 149 |
| ff_cold | 356.1 | 1830.7 | 8.89 | 0 | 0 | 0.1000 to 0.1147 | 0.0810 to 0.1150 | 0.189 | 149 |

Bank bench at tt: bit_weight_err_pct 11.73 (07:06 sizing, RS 7.7 um).
Power (ring_power.sp, tt, band 23, +0.37 V): 800.2 MHz, ring 1.84 mW
(V-to-I included; budget 2.5), hipq_qbuf with the lane loads 13.65 mW (07:06
sizing). Jitter bench at ss_hot: rj_ps 9.70, the ring's L(1 MHz) -91.5
dBc/Hz (estimate; 07:06 sizing). sf and fs, the divider and the quad bench
were not rerun on this sizing; the tables below are the first sizing's
(V-to-I at a third of this current; 129 devices).


Ring bench (`benches/ring.py`), window |vctl| <= 0.8 V, rails +-1.8 V;
runs `signoff sim signoff/hipq.toml ring --corner C` of this revision (sf
and fs from `benches/corners.toml`, 1.80 V, 25 C), one at a time, with the
machine shared by other helpers' simulations:

| corner | fmin_mhz | fmax_mhz | overlap_pct | rail_stalls | start_fails | kvco_min to kvco_max (at vctl = 0) | kvco_slope_min to kvco_slope_max (whole window) | ctl_vov_min_v | devices | wall time |
|---|---|---|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | 238.1 | 1377.1 | 10.28 | 0 | 0 | 0.1065 to 0.1193 | 0.0946 to 0.1196 | 0.173 | 129 | 6.2 min |
| ss_hot (1.71 V, 125 C) | 175.9 | 1079.2 | 8.20 | 0 | 0 | 0.0950 to 0.1096 | 0.0839 to 0.1101 | 0.178 | 129 | 5.8 min |
| ff_cold (1.89 V, -40 C) | 354.4 | 1824.6 | 9.06 | 0 | 0 | 0.1013 to 0.1153 | 0.0823 to 0.1161 | 0.188 | 129 | 7.4 min |
| sf (1.80 V, 25 C) | 221.1 | 1296.2 | 8.42 | 0 | 0 | 0.0948 to 0.1082 | **0.0774** to 0.1102 | **0.026** | 129 | 5.4 min |
| fs (1.80 V, 25 C) | 258.6 | 1433.7 | 9.35 | 0 | 0 | 0.1034 to 0.1166 | 0.0820 to 0.1181 | 0.211 | 129 | 5.3 min |

At sf the least local slope is 0.0774 (band 0, -0.8 to -0.4 V) and the
control pfets' least overdrive 0.026 V: at that corner the short lvt pfets'
threshold is higher, and at the window's weak end MCB (MCA at the other)
leaves strong inversion, so the V-to-I's slope flattens there
(doc/failures/ring-sf-control-overdrive.md). The overdrive row asks 0.15 V
at ss_hot and ff_cold (met: 0.178 and 0.188); the Kvco rows hold at every
corner, so kvco_slope_low is unmet at sf.

Against the redesign's targets (HIPQ design review, L3 to L5): the top band
at ss_hot reaches 1079.2 MHz, 35 % above 800 MHz (at least 25 %); band 0
at ff_cold starts at 354.4 MHz (at most 450); the least overlap is 8.2 %
(ss_hot, at the top carries, where the capacitive half's steps reach 8 %);
the local Kvco/f stays inside 0.08 to 0.12 over the whole window in every
band at the three corners, with little to spare at its ends: 0.0823 (band
31, +0.4 to +0.8 V, ff_cold) and 0.1196 (the middle bands, -0.4 to 0 V,
tt). The least slopes sit at the top band's top segment, where the legs
near the edge of saturation, and at band 0's bottom segment; the greatest
in the middle bands (doc/failures/ring-kvco-band-dependence.md). The
least overdrive of the control and strength devices (MCA, MCB, MPR and the
legs, from operating points at vctl = -0.8 and +0.8 V at bands 0 and 31) is
MPR's and the legs' 0.17 to 0.19 V at tt, ss_hot and ff_cold; MCA and MCB keep 0.25 V or
more there (not at sf: below).

The steps run 4.2 to 6.2 % at tt through the lower half and 5 to 7.8 % at
the top (8.1 to 8.6 % at ss_hot); each band's reach is 18 to 19 % at tt
(16 % at ss_hot's band 0). The start stacks cost the top band about 14 % against the
same ring without them (1266.6 against 1473 MHz at vctl = 0 on tt, the
latter from a scratch run of an earlier revision), which the range keeps.

800 MHz at each corner (from the ring bench's tables above): the search
keeps band 23 on tt (765.6 MHz at vctl = 0, 800 MHz near +0.38 V), band 28
on ss_hot (795.0 MHz, near +0.06 V) and band 16 on ff_cold (792.8 MHz,
near +0.08 V).

Bank bench (`benches/bank.py`, codes 0, 1, 2, 4, 8, 16 and 31 at vctl = 0;
`signoff sim signoff/hipq.toml bank --corner C`), each bit's step
log(f(2^k)/f(0)) against its share 2^k/31 of log(f(31)/f(0)), deviation in
percent of the share:

| corner | bit 0 | bit 1 | bit 2 | bit 3 | bit 4 | bit_weight_err_pct | wall time |
|---|---|---|---|---|---|---|---|
| tt | -11.74 | -8.69 | -8.72 | -9.52 | -9.51 | 11.74 | 20 s |
| ss_hot | -11.82 | -11.92 | -12.82 | -13.93 | -13.75 | 13.93 | 19 s |
| ff_cold | -12.66 | -6.39 | -5.46 | -5.70 | -5.54 | 12.66 | 24 s |

Every bit steps short of its share by about the same amount: the
capacitive half's top steps (code 31 against 30) are the large ones.

Power at 800 MHz (`benches/blocks/ring_power.sp`, band 23, vctl = +0.37 V,
the ring and hipq_qbuf on their own supplies, four lanes of 200 fF kit MIM
on every phase; `signoff sim signoff/hipq.toml ring_power --corner tt`):
799.3 MHz, ring 1.53 mW (V-to-I included; budget 2.5 mW), hipq_qbuf with
the lane loads 13.64 mW, ck90's rise 90.0 degrees after ck0's.

Divider bench (`benches/div.py`, N = 10, 11, 15 and 16 clocked at 1.3 x
the ring's fastest frequency at that corner, out to the rails; `signoff sim
signoff/hipq.toml div --corner C`): 0 wrong counts at 1478 MHz (ss_hot,
1.3 x 1137 MHz) and at 2492 MHz (ff_cold, 1.3 x 1917 MHz); clock edge to fb
edge 179.2 and 115.5 ps; wall time 55 and 50 s.

## Layout (the drawn ring)

`layout/hipq_ring.tcl` draws the ring in Magic from the kit's device
generators, placed and wired by hand-written coordinates (layout/README.md
gives the plan, the layers and what changed between drawings); `make
layout` writes build/layout/hipq_ring.gds; `scripts/layout_png.py ring` draws
the picture below. The analog configuration `signoff/hipq_ring.toml` runs
DRC (Magic's full rules and the kit's KLayout deck), LVS against the
schematic's netlist, the extraction (capacitance only) and the drawn bench
(`benches/drawn.py`: the extracted ring alone, loaded by the built
hipq_qbuf, 20 fF between the blocks and the lane loads) at tt, ss_hot and
ff_cold, and the layout's fault.

Its run of 2026-12-21 (09:50, the drawing of the schematic's present
sizing, the V-to-I's gains at 0.88 of the previous drawing's; extracted):
SIGNOFF PASS; DRC clean in both decks; LVS matched; 149 devices in the
extracted netlist (each m unit and gate one); area 8781.3 um2; both faults
caught (the layout's via stack without via2, and the schematic's bank slip,
both by LVS).

| corner | drawn fmax_mhz (band 31, vctl +0.8 V; at least 800) | drawn fmin_mhz (band 0, -0.8 V; at most 500) |
|---|---|---|
| tt | 1048.00 | 211.29 |
| ss_hot | 825.14 | 157.62 |
| ff_cold | 1383.27 | 312.93 |

The previous drawing (07:16, MNB 0.71 um, MND 1.18 um, RB 8.5 um, MPR 60
um) read 1046.06 / 824.04 / 1379.76 and 213.32 / 159.74 / 314.34 MHz.
The whole table of extracted against schematic, band by band at each
corner, is in Results (above). An earlier one, bands 0, 16 and 31 alone,
extracted against the schematic with its wire estimates (the drawing of
04:42, 129 devices, before the V-to-I's change; vctl = 0, loaded as the
drawn bench loads it; build/h_lay2 runs of that drawing, ck0 in MHz,
extracted / schematic):

| corner | band 0 | band 16 | band 31 |
|---|---|---|---|
| tt | 231.43 / 257.91 = 0.897 | 463.20 / 543.10 = 0.853 | 955.38 / 1270.1 = 0.752 |
| ss_hot | 171.73 / 188.82 = 0.909 | 344.28 / 396.83 = 0.868 | 759.55 / 1001.4 = 0.758 |
| ff_cold | 341.22 / 384.22 = 0.888 | 665.78 / 793.05 = 0.840 | 1267.7 / 1698.2 = 0.746 |

The ring nodes carry 33.4 to 33.7 fF of wiring each in the extraction
(about 10 to vss, 9.6 to their own plates, 4.3 to the partner node),
against the 9 fF a node of cells/hipq_ring_wires.spice: the schematic runs
10 to 33 % fast against the drawing, most at the top band, where the least
switched capacitance is left (doc/failures/layout-ring-wire-estimates.md).
The top band at ss_hot keeps 3.1 % over 800 MHz extracted. The quad bench
on the extracted ring with no mismatch reads 0.30 degrees at tt (0.001 on
the schematic): the drawing's own systematic share, after its gap lines
were reordered and the outputs' loads balanced
(doc/failures/layout-ring-quad-systematic.md).

![the drawn ring](plots/ring_layout.png)

## Benches

- `benches/ring.py`: the signoff ring bench (figures fmin_mhz, fmax_mhz,
  overlap_pct, rail_stalls, start_fails, kvco_min, kvco_max,
  kvco_slope_min, kvco_slope_max, devices, ctl_vov_min_v); arithmetic and
  the netlist's device count in `hipq/ringmath.py` (tests in
  `tests/test_ringmath.py`, `tests/test_ring_devices.py`); its point
  measurement and timeline in `tests/test_ring_schedule.py`; its overdrive
  reading in `tests/test_ring_op.py`. Its schedule (F_NOM, BOW, GAIN) is
  this ring's shape at tt; a point inside the window is held the longer of
  a cycle and T_CTL = 8 ns after its control step's ramp, a rail point a
  cycle and T_RAIL = 8 ns, and the sweep's first point waits DRIFT_SWEEP =
  8 ns from the start (below). It runs at any of the kit's process
  corners: nothing in it reads the process's name.
- `benches/bank.py`: the bank bench, built from the ring bench's deck
  functions and schedule; the band-bank fault's row. The fault (bits 3
  and 4's MIMs swapped in the layout script,
  tests/faults/band_bank_mims_bit3_bit4_swapped.patch) was caught in CI's
  clean-clone run of e5fd6e6 at 64.8 % against 30, and caught again in
  the runs of 9ca352f and c1cc01a.
- `cells/hipq_ring_wires.spice`: the inner wire estimates;
  `tests/test_ring_wire_nets.py` holds its ports equal to the netlist's
  inner nets.
- `benches/blocks/ring_power.sp`, `benches/blocks/ring_drift.sp`: design
  decks; they put no inner wire estimates beside the ring, which this
  configuration simulates extracted (a `--schematic` run of them reads the
  bare schematic, fast).
- `scripts/ring_ratio.py`: the extracted-to-schematic table above, from two
  ring bench runs' ring_table.csv (tests in `tests/test_ring_ratio.py`).
- `scripts/ring_hold.py`: how long a ring bench point must be held after a
  control step: one band stepped through the bench's points with 60 ns
  holds, from a ring bench run's folder (tests in `tests/test_ring_hold.py`).

### The ring bench's schedule

Each band is one transient at 50 steps a cycle of its fastest point (1.1 x
the estimate at +1.8 V), each point measured over 4 cycles at 1/1.1 of its
estimate, so the sweep's cost is the simulated time it holds: its windows,
the waits after each control step and the wait before its first point.
A time step costs about the same at every corner (4.3 and 4.4 Newton
iterations a time point at tt and ff_cold in a scratch run of band 16, not
committed), so the run's accepted time points, ngspice's Data Rows, are the
measure of cost used here: wall time moves with the machine's load.

Why ff_cold cost twice tt in CI's clean-clone run at the previous revision
(2026-12-21, 20:55 to 21:35, eight simulations at once): the sweep wrote
181,590 time points at tt in 757 s and 212,107 at ff_cold in 1525 s. At
ff_cold its bands took 36 to 68 s each while the quad samples, the model
bench and the loop ran beside it, and 22 to 26 s (as at tt) once they had
finished, for 5,900 to 7,800 time points each: the machine's load, not the
bench. The rest, 17 % more time points, comes from the fixed waits (14 ns
before the first point, 8 ns after each of six steps), which ff_cold runs
at shorter steps. That revision's bench
rerun at ff_cold (`signoff sim signoff/hipq.toml ring --corner ff_cold`,
2026-12-21 22:39, one other simulation beside it) read every figure and
all 224 points of its table unchanged, with the same time points, in
1133 s (sweep 891 s).

How long a point must wait was measured with `scripts/ring_hold.py` on the
extracted ring (2026-12-21, 23:17 to 23:21; the corner folders of the
runs below, ss_hot from CI's run of the previous revision, whose cells are
these): the error of the 4-cycle window started d after the step's ramp
ends, against the last 4 cycles of a 60 ns hold, in percent.

| band, corner | point (step) | 4 ns | 6 ns | 8 ns | 10 ns |
|---|---|---|---|---|---|
| 31, ss_hot | -0.4 (0.4 V) | +0.048 | +0.008 | +0.000 | -0.006 |
| 31, ss_hot | +0.4 (1.2 V) | -0.284 | -0.041 | -0.007 | +0.004 |
| 31, ss_hot | +0.8 (0.4 V) | -0.161 | -0.060 | -0.028 | -0.019 |
| 31, ss_hot | +1.8 (rail) | -0.161 | -0.107 | -0.076 | -0.065 |
| 31, ss_hot | -1.8 (rail) | +0.920 | +0.158 | +0.101 | +0.067 |
| 31, tt | +0.8 (0.4 V) | -0.064 | -0.019 | +0.001 | +0.005 |
| 31, tt | +1.8 (rail) | -0.105 | -0.079 | -0.062 | -0.048 |
| 0, ff_cold | +0.4 (1.2 V) | -0.010 | -0.004 | -0.004 | -0.006 |
| 0, ff_cold | +1.8 (rail) | -0.069 | -0.053 | -0.053 | -0.032 |

The step's size does not set the wait: the 0.4 V step to +0.8 V leaves
more than the 1.2 V step to +0.4 V, because the V-to-I is slower at the
window's top, so the bench keeps its order and one T_CTL. The ring's own
cycle after a step and the bias line's settling run at the same time, so a
window point waits the longer of the two (8 ns from 125 MHz up), where the
previous bench waited their sum (9 to 15 ns). Rail points keep their
previous wait, a cycle and 8 ns: their tail sets what they read. The first
point of a band, from the differential start, reads within 0.005 % of its
later value from 5 ns on (band 31 at tt and ss_hot), so the sweep waits
DRIFT_SWEEP = 8 ns there instead of 14; the calibration and the bank bench
keep DRIFT = 14 ns, so their readings are unchanged.

Runs `signoff sim signoff/hipq.toml ring --corner C --out build/sim-ring-X
-j 1` of this revision, tt and ff_cold side by side from 22:56 and 23:01,
ss_hot at 23:19, 2026-12-21 (extracted ring; CI's clean-clone run of the
previous revision for "before"):

| corner | sweep time points | wall time | fmin_mhz | fmax_mhz | overlap_pct | kvco_min to kvco_max | kvco_slope_min to kvco_slope_max | others |
|---|---|---|---|---|---|---|---|---|
| tt, before | 181,590 | 1000 s | 211.3 | 1047.6 | 11.25 | 0.1050 to 0.1154 | 0.0925 to 0.1172 | stalls 0, start fails 0, 149 devices, 0.180 V |
| tt, after | 162,418 (-10.6 %) | 867 s | 211.3 | 1047.5 | 11.24 | 0.1048 to 0.1153 | 0.0925 to 0.1164 | unchanged |
| ff_cold, before (CI; rerun) | 212,107 | 1797 s; 1133 s | 312.8 | 1382.8 | 10.44 | 0.0985 to 0.1135 | 0.0836 to 0.1141 | stalls 0, start fails 0, 149 devices, 0.195 V |
| ff_cold, after | 190,207 (-10.3 %) | 943 s | 312.8 | 1382.8 | 10.43 | 0.0985 to 0.1135 | 0.0835 to 0.1151 | unchanged |
| ss_hot, before | 158,182 | 1124 s | 157.6 | 824.5 | 8.77 | 0.0938 to 0.1041 | 0.0837 to 0.1048 | stalls 0, start fails 0, 149 devices, 0.185 V |
| ss_hot, after | 141,231 (-10.7 %) | 584 s (machine near idle) | 157.6 | 824.4 | 8.76 | 0.0937 to 0.1040 | 0.0836 to 0.1045 | unchanged |

The start checks and the calibration run as before (the same time points
within 0.1 %). Against the previous schedule, the mean change of a point at
each vctl is under 0.004 % at tt and ff_cold; at ss_hot the +0.4 and +0.8 V
points read 0.007 and 0.009 % lower on average, as the shorter wait at the
window's top (above) leads one to expect, and the others under 0.005 %.
Single points move by up to 0.055 % at tt (band 3, +1.8 V), 0.060 % at
ff_cold (band 10, 0 V) and 0.046 % at ss_hot (band 18, +1.8 V): 223 of 224
by 0.05 % or less at tt and at ff_cold, all 224 at ss_hot. That spread is the bench's own
reading noise, not settling: band 10 at ff_cold reads 520.95 MHz at 0 V
on the previous schedule, 520.64 MHz on this one and 520.82 MHz at the end
of a 60 ns hold, and the same points run on an unchanged schedule in
another order of bands (a scratch run, not committed) moved by up to
0.022 %. The local slopes magnify it: 0.03 % at one end of a 0.4 V segment
moves that segment's Kvco/f by 0.0008 per V, which is how kvco_slope_max
moved by -0.0008 at tt (band 14's 0 V point +0.030 %) and +0.0010 at
ff_cold (band 10's 0 V point -0.060 %), and the other figures by one to
three in their last digit. The cost falls by a tenth, not to the 60 % that CI's
time asks (failure note "Ring bench: a tenth off its cost, not the 40 %
that CI needs").

## Held band over supply and temperature

The first cut's ring ran straight from its supply. On its schematic at the
tt process (`benches/blocks/ring_drift.sp`, `signoff sim signoff/hipq.toml
ring_drift --corner tt`, run of 2026-12-20 with four lane MIMs a phase: the
search's five binary steps, then the kept band held at the other end of the
swing):

| search at | kept band (f at vctl = 0) | held at | f at the window's edge | 800 MHz inside the window |
|---|---|---|---|---|
| 1.89 V, -40 C | 19 (784.2 MHz) | 1.71 V, 125 C | 684.5 MHz at vctl = +0.8 V | no (14.4 % short) |
| 1.71 V, 125 C | 23 (771.8 MHz) | 1.89 V, -40 C | 880.8 MHz at vctl = -0.8 V | no (10.1 % over) |

An earlier run of the same deck, with one MIM of mult = 4 a phase (HIPQ
review table, L7), read 684.5 MHz (given then as 14.5 % short) and
880.7 MHz (10 % over). The ring moves about 14 % at a fixed band and
control between the two ends of the swing, while a band's reach is 13 to
16 %. Every row calibrates and runs at one corner, so none of them sees it,
and a lock held through the whole swing leaves the window.

On the drawn ring (extracted; run of 2026-12-22 19:01, `signoff sim
signoff/hipq.toml ring_drift --corner tt`) the deck's two passes read: the
cold search keeps band 25 and the hot hold reads 732.54 MHz at +0.8 V (8.4 %
short of 800); the hot search keeps band 28 and the cold hold reads 831.77
MHz at -0.8 V (4.0 % over). Since 2026-12-22 the deck also reads the held
band's drift itself, in a third pass that shares the passes' search (row
ring_drift, at most 5 % at tt; a code of that search that does not
oscillate counts as drift_stalls and fails the row): the band that a
search at 1.8 V and 25 C keeps (band 27, 778.05 MHz at vctl = 0), run at
vctl = 0 at the four ends of the swing: 689.37 MHz at 1.71 V, -40 C
(-11.40 %), 748.17 at 1.71 V, 125 C (-3.84 %), 847.38 at 1.89 V, -40 C
(+8.91 %), 854.20 at 1.89 V, 125 C (+9.79 %): drift_pct 11.40 (run of
19:01 to 19:07, 6 minutes). The supply moves it most (about 20 % for
10 % of supply), the temperature about 8 % at 1.71 V. The fourth
quadrature attempt's ring read 14.57 % (Quadrature, Fourth attempt).

A fix needs a ring compensated for supply and temperature (a regulated ring
supply, or control devices biased against the drift) or a reach several
times wider with the pump rescaled, and a bench that calibrates at one
extreme and holds lock at the other (listed: held_band_drift; HIPQ review
table, L8 and D1). Until then a loss of lock in service leads back to a new
search (doc/logic.md, Lock).

## Still open

- Quadrature (HIPQ design review, L1): missed on the drawn ring. The quad
  bench reads 7.57 degrees at mean + 3 sigma of 30 samples at tt on the
  extracted ring (9.21 on the schematic of the previous sizing) against 5,
  and 7.563 in CI's clean-clone runs since e5fd6e6 (mean 3.20, sigma 1.45,
  up to 7.55 at the ring's outputs and up to 2.10 from hipq_qbuf); a second
  draw (`--seed 2`) reads 7.86 deg (mean 3.85, sigma 1.34; up to 7.24 at the ring's outputs and 2.43 from hipq_qbuf; run of 2026-12-22 20:55). Four attempts are recorded: three
  resizings, and the fourth attempt's delay cell (sources split per cell,
  the cell scaled by 3), which met the row on its own drawing (3.91 and
  4.89 degrees on two draws) but took the local Kvco/f out of its window
  at tt, ss_hot and ff_cold (0.0902 to 0.1491), so it was not adopted
  (Quadrature, Fourth attempt; doc/ring-fourth-attempt.patch). What is
  left: that cell with a Kvco/f that holds over the bands.
- Phase noise: the ring's L(1 MHz) at ss_hot is -92.4 dBc/Hz against the
  -94 dBc/Hz budget (jitter bench on the extracted ring, estimate); the
  jitter row (12 ps) is met at 9.461 ps in CI's clean-clone runs of
  e5fd6e6, 9ca352f and c1cc01a with the corner's fitted filter (10.0 ps
  with the loop values' filter, doc/jitter.md), its 9 ps stretch not.
- Kvco/f holds its window at tt, ss_hot and ff_cold on the extracted ring
  with 3 to 5 % to spare at each end (0.0836 and 0.1172). At sf it reads
  0.0788, with the vcn control pfet at 0.026 V of overdrive at the
  window's weak end (doc/failures/ring-sf-control-overdrive.md).
- A held band moves 11.40 % at a fixed band and control across the
  supply and temperature swing on the drawn ring (ring_drift deck, row
  ring_drift, at most 5 %), against a band's reach of 13 to 16 %: the ring
  needs supply and temperature compensation or a wider reach, listed in
  signoff/pending (hipq:spec:ring_drift, held_band_drift). No ordinary
  device keeps the control devices 0.15 V over threshold at the window's
  weak end cold and slow; a native-pair V-to-I that held +-5 % at tt lost
  Kvco/f over the poly corners (doc/failures/
  ring-vi-control-overdrive-thresholds.md).
- Device count: 149 of 150. The legs and their switches are single gates
  up to 83.2 um wide, drawn as long strips.
- The schematic with cells/hipq_ring_wires.spice's estimates (9 fF a ring
  node, against about 33.5 fF extracted) runs 10 to 33 % fast against the
  drawing and its Kvco/f sits lower (0.0778 at ss_hot, 0.0723 at ff_cold
  in the --schematic runs above): a resize is to be judged on the
  extracted ring, which the models configuration simulates.
