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
`scripts/layout_png.py` (run with `$PYTHON_EXE`, which has KLayout's
module) draws `docs/plots/ring_layout.png` from the GDS. The analog
configuration `signoff/hipq_ring.toml` runs DRC, LVS against
`build/cells/hipq_ring.spice`, the extraction and the drawn bench
(`benches/drawn.py`) on the extracted ring at tt, ss_hot and ff_cold.

## What is drawn

Every device of cells/hipq_ring.sch (its netlist of 2026-12-21 04:42), 129
devices, each one finger (the count the drawn bench reads), ports `vdda vss
vcp vcn band[4:0] ip in qp qn` labelled on metal in the top cell;
93.7 x 62.4 um, 5848.3 um2 (bounding box).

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
  metal3 strip (mirror images, under cell 1's ptap rail and over cell 2's
  ntap rail) that balances the outputs' loads:
  docs/failures/layout-ring-quad-systematic.md.
- V-to-I, outward of cell 1's stacks in the same two rows (MCA, MCB lvt
  0.42/0.35; MNA, MNC 2/1; MNB 0.71/1; MND 1.18/1; MPA, MPE 2/1; MNS lvt
  1/6 with its gate on vdda), its nets on their own pieces of the gap lines;
  XRS (xhigh_po_0p35, l 7.7) lies under the core's ptap rail, XRB
  (high_po_0p69, l 8.5) over its ntap rail. MPR (lvt 20/0.5) is in the
  legs' block.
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
  into fingers of at most 4 um these 12 devices (426 um of gate) would
  have been 112, 229 devices in the ring against the 150 allowed. Under the
  block a channel of metal3 lines (sp, vbp, bn4..bn0) joins it to the
  core's sp track, to the V-to-I (vbp, by metal4) and to the bank's
  columns.

Not drawn: dummies. Each device is its own diffusion; the matching devices
(inverters, latch halves with the stacks' top devices between them, first
buffers) are the eight columns next to the axis, with the same neighbours
in both cells (cell 2 is cell 1 mirrored); the outermost columns are the
stacks' lower devices, beside the V-to-I on cell 1's side and the turns on
cell 2's. Antenna and density rules are not run. The area over the core
and under the channel (about 59 x 17 um) is empty: the legs' block must
sit over the bank's bit inverters.

## Checks run (2026-12-21, this layout)

`signoff run build/h_lay2/hipq_ring.toml` (the draft of
signoff/hipq_ring.toml: the locked limits, the layout, the schematic
netlist build/cells/hipq_ring.spice of 04:42, the drawn bench), 33 s in
all: SIGNOFF PASS.

- DRC: zero errors in the kit's KLayout deck and in Magic's full rules.
- LVS: matched (netgen: circuits match uniquely).
- Drawn bench, extracted ring (capacitance only), loaded by hipq_qbuf and
  the lane loads: fmax_mhz (band 31, vctl +0.8 V) / fmin_mhz (band 0,
  -0.8 V): tt 1043.41 / 212.61, ss_hot 822.99 / 159.43, ff_cold 1374.98 /
  312.82 MHz; devices 129; 28 to 31 s a corner (24 to 26 s on a quieter machine).
- Extraction, wiring with couplings: n1p 33.70, n1n 33.48, n2p 33.71, n2n
  33.49 fF (of n1p's: 10.2 to vss, 9.9 to its own five plates, 4.3 to n1n,
  2.5 to ip); outputs ip 12.02, qp 12.18, in 13.19, qn 13.02; sp 80.5,
  vbp 50.9, xp_4 32.2, bn_k 11.6 to 16.0, plates 2.0 (bit 0) to 10.5 fF
  (bit 4); 629 fF in all.
- Quad bench on the extracted ring, no mismatch (private configuration
  build/h_lay2/quadx.toml: signoff/hipq.toml with the ring's `layout`;
  `signoff sim ... quad --corner C --samples 0`): err_deg 0.25 at tt, 0.19
  at ss_hot, 0.34 at ff_cold; the schematic (`--schematic`) 0.0013 at tt.
  Mismatch samples on the extracted ring were not run.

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
the extracted ring): see docs/failures/layout-ring-wire-estimates.md.

The fault `tests/faults/layout_mt_stack_no_via2.patch` (every bank cell's
MT via stack without its via2) keeps DRC clean and fails LVS (80 nets
against 60), run in a copy of the project with the fault listed in its
analog configuration (`faults` passed: caught by lvs).

Failure notes: docs/failures/layout-gencell-placement.md,
layout-ring-node-wire.md (first round), layout-ring-redraw-drc.md,
layout-ring-bank-length.md, layout-ring-quad-systematic.md,
layout-ring-wire-estimates.md.
