# hipq_ring layout

`hipq_ring.tcl` draws the whole ring in Magic from the kit's device
generators (`magic::gencell sky130::*`), placed and wired by the coordinates
in the script; every size sits at its top as a named value (the core's
rows and column pitch follow the widest and longest core devices), so new
sizes go in by editing those lines. It writes `build/layout/hipq_ring.gds`
(and the cells' .mag files under `build/layout/mag/`), from the project's
root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
          layout/hipq_ring.tcl </dev/null

It prints `devices placed: N` last; a Tcl error stops it before the GDS is
written (Magic still exits 0, so a caller checks for that line).
`scripts/layout_png.py ring` (run with `$PYTHON_EXE`, which has KLayout's
module) draws `doc/plots/ring_layout.png` from the GDS. The analog
configuration `signoff/hipq_ring.toml` runs DRC, LVS against
`build/cells/hipq_ring.spice`, the extraction and the drawn bench
(`benches/drawn.py`) on the extracted ring at tt, ss_hot and ff_cold.

## What is drawn

Every device of cells/hipq_ring.sch (its netlist of 2026-12-21 09:20), 149
devices, each one finger and each m unit its own device (the count the
drawn bench reads), ports `vdda vss vcp vcn band[4:0] ip in qp qn`
labelled on metal in the top cell; 8781.3 um2 (bounding box, signoff's
area figure).

- Core, mirrored about x = 0: in each delay cell the two inverters (4/3 um),
  the two latch halves (2/1.5 um), the two first buffers (4/2 um), all at
  0.15 um, each pfet standing over the nfet that shares its gate and drain
  (gates joined across the middle gap, drains by a metal2 stub), and the
  three-device start stacks (2, 1, 1 um): each stack's top device stands
  beside its latch half and joins its gate and drain in the N row, the
  lower two further out. Inverter and latch pfets source onto sp, the
  nfets onto vss. The gap holds eleven metal3 lines, bottom to top: vss,
  n1p ip in n1n, vss, n2p qn qp n2n, vss. A quarter cycle maps each node's
  and output's neighbours onto the next one's (n1p runs with ip, n2n with
  qp, n1n with in, n2p with qn), the node lines share one span and the
  output lines another, and in and qn each carry a small metal4 riser and
  metal3 strip (mirror images, 1.0 um under cell 1's ptap rail and 1.9 um
  over cell 2's ntap rail, placed from the rails so that they stay in
  quiet ground when the rows grow) that balances the outputs' loads:
  doc/failures/layout-ring-quad-systematic.md.
- V-to-I, outward of cell 1's stacks in the same two rows, one column a
  device (three units each of MCA, MCB lvt 0.42/0.35; MNA, MNC 2/1; MNB
  0.625/1; MND 1.04/1; MPA, MPE 2/1; MNS lvt 1/6, gates on vdda), its nets on their own pieces of the gap lines; an m unit is drawn
  m times side by side, alike (MCA_1..MCA_3 and so on). The rows follow
  the widest device in each, now the V-to-I's 6 um devices: the N row is
  3 um taller and the P row 2 um than in the drawing of 04:42, the gap
  and the ring nodes' lines, turns and buses are as they were. RS1 to
  RS3 (xhigh_po_0p35, l 7.6 each, in parallel: the kit's poly model takes
  no m, so the schematic draws three resistors) lie under the core's ptap
  rail, one under another 2 um apart, their ends joined by metal1;
  XRB (high_po_0p69, l 10) over the ntap rail. MPR (lvt 57/0.5) is in
  the legs' block.
- Band bank, right of the core: one row a ring node (10.4 um, set by bit
  4's 9.6 um switch), one column a bit; in each cell MT (0.42 um, node to
  plate, gate band[k]) and MK (0.6 x 2^k um, plate to vss, gate bn_k)
  upright under the MIM (1.55, 2.19, 3.1, 4.38, 6.2 um a side), turned so
  that its bottom-plate contact lies below, its capm 1.34 um clear of other
  nets' metal3 (capm.11); MT's node side goes up a via stack to the row's
  metal4 bus, which crosses the MIMs' top plates. The nodes turn onto
  metal4 right of the core (rows n1p, n1n, n2p, n2n from the bottom: the
  two lower rows' nodes down, the upper two up, so that no bus crosses
  another; the inner rows' turns go on past their rows to the outer ones'
  length). The five bit inverters (1/0.5 um)
  stand over the top row under an ntap rail; ptaps in every bank cell.
- Legs: the strength legs and their switches lie as long single-finger
  strips (W along x) in one nwell between two ntap rails, each strip's
  facing source/drain lines joined by metal1 bands where they are one net:
  MPL (lvt 83.2/0.5, vdda to sp), MPS4 (83.2/0.15), MPL4 (lvt 83.2/0.5),
  MPL3..0 end to end (lvt 41.6 to 5.2 um), MPS3..0 end to end, MPR. Split
  into fingers of at most 4 um these 12 devices (466 um of gate) would
  have been 122, 247 devices in the ring against the 150 allowed. Under the
  block a channel of metal3 lines (sp, vbp, bn4..bn0) joins it to the
  core's sp track, to the V-to-I (vbp, by metal4) and to the bank's
  columns.

Not drawn: dummies. Each device is its own diffusion; the matching devices
(inverters, latch halves with the stacks' top devices between them, first
buffers) are the eight columns next to the axis, with the same neighbours
in both cells (cell 2 is cell 1 mirrored); the outermost columns are the
stacks' lower devices, beside the V-to-I on cell 1's side and the turns on
cell 2's. Antenna and density rules are not run. The area over the core
and under the channel (about 14 um tall, 3 um less than with the shorter
rows) is empty but for XRB: the legs' block must sit over the bank's bit
inverters.

## What changed from the drawing of 04:42

Last (09:20): the sizes of the schematic's retune on the extracted ring
(doc/failures/ring-extracted-kvco-high.md): MNB 0.71 -> 0.625 um, MND
1.18 -> 1.04 um, MPR 60 -> 57 um (their strips shorter), XRB l 8.5 -> 10
um (it grew leftward over the ntap rail, in the empty strip). Area and
device count unchanged (8781.3 um2, 149). Checked: `signoff run
signoff/hipq_ring.toml` SIGNOFF PASS (DRC clean in both decks, LVS
matched, both faults caught); drawn bench fmax_mhz 1048.00 / 825.14 /
1383.27 and fmin_mhz 211.29 / 157.62 / 312.93 MHz (tt / ss_hot /
ff_cold). The figures under "Checks run" below are older drawings'.

Before that (07:16): the V-to-I's units became exact copies of the first
drawing's devices, three of each (MNA, MNB, MPA, MPE, MNC, MND at their
04:42 widths, m = 3, like MCA, MCB and MNS), because wider single gates
moved the mirrors' ratios by their narrow-width thresholds and Kvco/f with
them; the standing resistor is three separate resistors RS1 to RS3 of
l 7.6 um, since a resistor of the kit's poly model ignores m (a run with
m = 3 simulated one; doc/failures/ring-vi-noise-scaling.md). 149 devices,
8781.3 um2. Checked: `signoff run signoff/hipq_ring.toml` SIGNOFF PASS
(DRC clean in both decks, LVS matched, the fault caught); drawn bench
fmax_mhz 1046.06 / 824.04 / 1379.76 and fmin_mhz 213.32 / 159.74 /
314.34 MHz (tt / ss_hot / ff_cold), devices 149. The figures below are
those of the 06:45 drawing.

Before that (06:45):

The schematic's V-to-I went to three times its current (for phase noise):
MCA, MCB and MNS three units each, XRS three in parallel, MNA, MPA, MPE,
MNC 2 to 6 um, MNB 0.71 to 2.13, MND 1.18 to 3.54, MPR 20 to 60 um. The
script's VTOI list gained a unit count (m) and draws each unit as its own
device in its own column; XRS is drawn M_RS times. The rows grew with the
6 um devices (N row 3 um, P row 2 um), the ring's core columns, gap lines,
node turns and buses stayed; the cell is 20.6 um wider (four more small
columns and two more 7.2 um MNS columns) and as tall (the bank's ptap rail
and the legs' block still set its bottom and top; the lowest XRS unit
lies about 3 um over the bank's rail): 7133.8 um2 against 5848.3.

## Checks run (2026-12-21, this layout: the V-to-I at three times its current)

`signoff run signoff/hipq_ring.toml` (the layout of `make layout`, the
schematic netlist build/cells/hipq_ring.spice of 06:45), 44 to 46 s in all (two runs):
SIGNOFF PASS.

- DRC: zero errors in the kit's KLayout deck and in Magic's full rules.
- LVS: matched (129 devices and 13 ports: netgen merges the m units).
- Drawn bench, extracted ring (capacitance only), loaded by hipq_qbuf and
  the lane loads: fmax_mhz (band 31, vctl +0.8 V) / fmin_mhz (band 0,
  -0.8 V): tt 1048.54 / 211.97, ss_hot 822.51 / 158.87, ff_cold 1384.73 /
  312.43 MHz; devices 137. Alone at tt (`signoff sim
  signoff/hipq_ring.toml drawn --corner tt`) 50 s wall.
- Extraction, wiring with couplings: n1p 33.67, n1n 33.42, n2p 33.67, n2n
  33.45 fF (of n1p's: 10.2 to vss, 9.6 to its own five plates, 4.3 to
  n1n, 2.5 to ip); outputs ip 12.01, qp 12.17, in 13.45, qn 13.20 (in's
  and qn's risers are 3 and 2 um longer with the taller rows); sp 81.2,
  vbp 66.2 (its riser to the three XRS units), xp_4 32.1 fF; 702 fF in
  all.
- Quad bench on the extracted ring, no mismatch (private configuration:
  signoff/hipq.toml with the ring's `layout`; `signoff sim ... quad
  --corner tt --samples 0`): err_deg 0.30 at tt (0.25 in the drawing of
  04:42). Other corners and mismatch samples on the extracted ring were
  not run for this drawing.

The drawing of 04:42 (129 devices, 5848.3 um2) read fmax 1043.41 /
822.99 / 1374.98 MHz and fmin 212.61 / 159.43 / 312.82 MHz (tt, ss_hot,
ff_cold), node wiring 33.48 to 33.71 fF, and at ff_cold and ss_hot a
quad error of 0.34 and 0.19 deg. The comparison with the schematic below
was made on that drawing and was not rerun.

Extracted against the schematic with its wire estimates
(cells/hipq_ring_wires.spice of 04:01), vctl = 0, loaded as the drawn bench
loads it (private bench build/h_lay2/ratio.py: `signoff sim ... --corner C`
and the same with `--schematic`), ck0 in MHz, extracted / schematic:

| corner | band 0 | band 16 | band 31 |
|---|---|---|---|
| tt | 231.43 / 257.91 = 0.897 | 463.20 / 543.10 = 0.853 | 955.38 / 1270.10 = 0.752 |
| ss_hot | 171.73 / 188.82 = 0.909 | 344.28 / 396.83 = 0.868 | 759.55 / 1001.40 = 0.758 |
| ff_cold | 341.22 / 384.22 = 0.888 | 665.78 / 793.05 = 0.840 | 1267.70 / 1698.20 = 0.746 |

The schematic with the extraction lumped onto its wire file's nets
(couplings among them kept, the rest grounded) in place of the estimates
runs at 225.15, 446.41 and 900.60 MHz at tt (2.7, 3.6 and 5.7 % under
the extracted ring): see doc/failures/layout-ring-wire-estimates.md.

The fault `tests/faults/layout_mt_stack_no_via2.patch` (every bank cell's
MT via stack without its via2; its hunk applies 12 lines down) keeps DRC
clean and fails LVS (80 nets against 60): in the run above, `faults`
passed, caught by lvs.

Failure notes: doc/failures/layout-gencell-placement.md,
layout-ring-node-wire.md (first round), layout-ring-redraw-drc.md,
layout-ring-bank-length.md, layout-ring-quad-systematic.md,
layout-ring-wire-estimates.md.
