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
The ring bench starts every band from that state and six bands from a 1 us
supply ramp.

## Results (schematic, wire estimates, hipq_qbuf and the lane loads)

Ring bench (`benches/ring.py`, one ngspice process a corner), window
|vctl| <= 0.8 V, rails +-1.8 V:

| corner | fmin_mhz | fmax_mhz | overlap_pct | rail_stalls | start_fails | Kvco/f per V | run time |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 25 C) | 285.3 | 1412.9 | 7.42 | 0 | 0 | 0.090 to 0.112 | 10.3 min |
| ss_hot (1.71 V, 125 C) | 185.6 | 1062.6 | 6.13 | 0 | 0 | 0.088 to 0.109 | 8.8 min |
| ff_cold (1.89 V, -40 C) | 442.2 | 1867.9 | 8.34 | 0 | 0 | 0.086 to 0.111 | 10.7 min |

At tt the steps run 4.1 to 4.8 % through the lower half and grow to 6.2 to
6.5 % at the top (the capacitive half dominates once little capacitance is
left); each band's own reach is 13 to 16 %, so the least overlap sits at the
top carries. 800 MHz at tt is band 21 to 22: band 22 gives 809.8 MHz at
vctl = 0 and 800 MHz near vctl = -0.13 V; band 21 (the code a search keeps,
772.7 MHz at vctl = 0) reaches 800 MHz near vctl = +0.35 V.

Run times are for one ngspice process on one core with the schedule's
margins at 1.3 both ways. The bench now allows 1.6 up and 1.5 down (a
slipped bank runs a third off its estimate): about 12 minutes at tt, where
the bands that the planted fault leaves alone read as before (285.5 and
1413.8 MHz at the ends).

800 MHz at each corner (vctl = 0; vctl for exactly 800 MHz interpolated from
the window points):

| corner | band nearest 800 MHz | f at vctl = 0 | vctl for 800 MHz | band a search keeps | f at vctl = 0 | vctl for 800 MHz |
|---|---|---|---|---|---|---|
| tt | 22 | 809.8 MHz | -0.11 V | 21 | 772.7 MHz | +0.35 V |
| ss_hot | 28 | 807.9 MHz | -0.10 V | 27 | 751.8 MHz | +0.78 V |
| ff_cold | 13 | 807.0 MHz | -0.08 V | 12 | 778.6 MHz | +0.27 V |

At ss_hot the kept band needs +0.78 V, at the window's edge: the top steps
there are 7.5 %. The sequencer's check (counts at both ends of the window)
moves it up one code.

Power near 800 MHz (tt, band 21, vctl = +0.35 V, 800.2 MHz,
`benches/blocks/ring_power.sp`): the ring 1.27 mW from its own supply
(budget 2.5 mW), hipq_qbuf with the lane loads 7.26 mW; ck90 lags ck0 by
90.2 degrees.

Held band across the supply and temperature swing on tt
(`benches/blocks/ring_drift.sp`, the search's five binary steps, then the
kept band at the other end):

| search at | kept band (f at vctl = 0) | held at | f at the window's edge | 800 MHz inside the window |
|---|---|---|---|---|
| 1.89 V, -40 C | 19 (784.1 MHz) | 1.71 V, 125 C | 684.5 MHz at vctl = +0.8 V | no (14.5 % short) |
| 1.71 V, 125 C | 23 (771.7 MHz) | 1.89 V, -40 C | 880.7 MHz at vctl = -0.8 V | no (10.1 % over) |

The ring moves about 14 % at a fixed band and control between the two ends
of the swing; a band's reach is 13 to 16 %, 3 % of it kept for drift. A lock
held through the whole swing leaves the window: the loss-of-lock path
(restart, new search) has to catch it. A swing that slow is not a 10 us
hold, whose drift the review put under 0.2 %.

## Benches

- `benches/ring.py`: the signoff ring bench (figures fmin_mhz, fmax_mhz,
  overlap_pct, rail_stalls, start_fails, kvco_min, kvco_max); arithmetic in
  `hipq/ringmath.py`, tested in `tests/test_ringmath.py`.
- `benches/blocks/ring_drift.sp`: the held-band drift run.
- `benches/blocks/ring_power.sp`: ring power near 800 MHz and the phase order.

## Still open

- The top steps (6 % at tt, 7.7 % at ss_hot) are larger than the bottom
  ones; the overlap holds, but a smaller capacitive share at the top bits
  would even them.
- The layout's wiring will slow every band (an extracted ring runs at 0.45 to
  0.8 of its schematic): ss_hot keeps 33 % above 800 MHz at the top (1062.6
  MHz), which covers an extracted ring down to 0.75 of its schematic, not
  0.45; ff_cold sits 12 % under 500 MHz at the bottom (442.2 MHz), which a
  slower extracted ring only widens.
- Kvco/f runs 0.086 to 0.112 over bands and corners (inside 0.08 to 0.12);
  it falls at the fast bands, where the inverters' own resistance takes a
  larger share.
- The supply ramp runs at six bands, not all 32 (each costs about 20 swept
  points); the common-mode start runs at every band.
