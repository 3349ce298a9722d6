# hipq_ring layout

`hipq_ring.tcl` draws the ring in Magic from the kit's device generators
(`magic::gencell sky130::*`), placed and wired by the coordinates in the
script; every size sits at its top as a named value, so new sizes go in by
editing those lines. It writes `build/layout/hipq_ring.gds` (and the cells'
.mag files under `build/layout/mag/`), from the project's root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
          layout/hipq_ring.tcl </dev/null

It prints `devices placed: N` last; a Tcl error stops it before the GDS is
written (Magic still exits 0, so a caller checks for that line).
`scripts/layout_png.py` (run with `$PYTHON_EXE`, which has KLayout's
module) draws `docs/plots/ring_layout.png` from the GDS.

## What is drawn (first round)

Everything but the V-to-I, at placeholder sizes:

- both delay cells of the first cut (inverters 3.2/1.6 um on sp/sn, latch
  halves 1.6/0.8 um on the rails, minimum length), mirrored about x = 0,
  with the start stacks (two series 0.42 um nfets on each ring node) and
  the four first buffers (2/1 um), alike in both cells;
- the band bank in the redesign's outline: per bit and ring node a MIM
  (top plate on the node; sides 1, 1.41, 2, 2.83, 4 um for bits 0 to 4), a
  switch nfet to vss (0.42 x 2^k um) and a tie pfet to vdda (0.42 um), both
  gated by the inverted bit; per bit an inverter (1/0.5 um), a strength leg
  (pfet 0.42 x 2^k um, L 0.66, gate vbp) and its switch onto sp (pfet
  0.546 x 2^k um, gate bn_k);
- ptap and ntap rails, taps in every bank cell (LU.2, LU.3).

112 devices (each one finger), 2491 um2 (53.3 x 46.7 um, of which the core
is 25 x 15 um and the bank 24 x 46.7 um). The core's sizes are the first
cut's (cells/hipq_ring.sch as it was on 2026-12-21); the bank's and the
legs' are the first cut's units merged one device a bit (the leg and switch
widths) or a 1 um2 MIM unit, not a designed bank: they change with the
redesigned schematic. Not drawn: the V-to-I (its place: the empty corners
above and below the core, 27 x 31 um), dummies (each device is its own
diffusion, alike in both cells).

Plan (um; x right, y up; the cells' axis at x = 0):

- Core: one P row over one N row, each device a column. A pfet and an nfet
  that share gate and drain stand in one column, their gate contacts facing
  across the middle gap and joined there, their drains joined by a metal2
  stub; sources go out to metal2 tracks (sp, vdda above; vss, sn below).
  The four ring nodes run on metal3 tracks in the gap, a cell's two nodes
  never side by side.
- Right of the core each node turns onto metal4 (the two bound for the
  lower bank rows turn down, the two for the upper rows up, so that no
  bus crosses another) and runs as its bank row's bus.
- Bank: one column a bit (metal2 lines vdda, bn_k, vss down each column),
  one row a ring node (7.8 um pitch: the largest MIM, its bottom-plate
  contact 1.66 um beyond it, capm.11's 1.34 um). In each cell the tie and
  the switch stand side by side, their drains strapped on metal1, the
  MIM over them turned so that its bottom-plate contact lies below the
  bus, its bottom plate reached by a via stack on the tie's drain. The bit
  inverters sit under the bank, the legs in one nwell row over it with sp
  and vbp on metal3 lines; sp joins the core's sp track at the bank's left
  edge.

## Checks run (2026-12-21, on this part)

Against a test schematic of the same part with the part's own ports
(`vdda vss sp sn ip in qp qn band[4:0] vbp`), in a private analog
configuration:

- DRC: zero errors in the kit's KLayout deck and in Magic's full rules
  (`signoff run CONFIG --only drc,lvs`); antenna and density rules not run.
- LVS: matched (same run).
- Extraction (`signoff extract CONFIG hipq_ring`, capacitance only): 19.1,
  20.0, 18.7 and 18.9 fF of wiring on n1p, n1n, n2p and n2n (2.4 to 2.8 fF
  of it to each neighbouring node, 1.9 fF to bit 4's switch node); sp
  16.1 fF, sn 4.4 fF, vbp 8.8 fF, switch nodes 1.6 (bit 0) to 6.9 fF
  (bit 4), bn_k 7.5 to 11.1 fF.
- The part oscillating (private deck, tt; sp and sn fed by the first cut's
  always-on devices MPF and MNF, vbp at vdd - 0.75 V through kit poly, so
  the legs add little and the bands differ by capacitance alone; hipq_qbuf
  and the lane loads), ck0 in MHz:

  | band | bare schematic | schematic + 8 fF a node, 3 fF inner nets | extracted | extracted / estimated |
  |---|---|---|---|---|
  | 0 | 482.16 | 440.46 | 374.90 | 0.851 |
  | 16 | 691.71 | 579.73 | 460.35 | 0.794 |
  | 31 | 1014.90 | 709.25 | 518.50 | 0.731 |

  This is the first cut's core with a placeholder bank, not the redesigned
  ring: the ratio of the redesigned ring is still to be measured.

The whole cell (hipq_ring with its real ports) does not match its
schematic yet: a draft analog configuration of hipq_ring (the locked
limits and the drawn bench) passes DRC and fails LVS and extraction on the
ports not drawn (vcp, vcn), so the drawn bench has no extracted ring to
run. The drawn bench (benches/drawn.py) was run on the schematic netlist
only, through a private configuration of kind models: tt 1417.48 / 285.65
MHz, ss_hot 1066.2 / 185.76, ff_cold 1872.5 / 442.49 (fmax_mhz /
fmin_mhz), devices 480 (the first cut's schematic), 15 to 17 s a corner.

Failure notes: docs/failures/layout-gencell-placement.md,
docs/failures/layout-ring-node-wire.md.
