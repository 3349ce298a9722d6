# Layout: kit devices landed off their wires, and an old cell was drawn over

**Seen.** The first Magic run of layout/hipq_ring.tcl gave 899 errors in
Magic's full rules (metal1 spacing, width and area at every gate contact),
and 88 nets against 16 in the extraction. After the placement was mended,
two later runs still showed the first run's errors and metal.

**Cause.** Three things. `magic::gencell` drops a new device with the
corner of its diffusion at the box, not its origin (0.365 um and 0.965 um
off for a 1 um nfet), so the script's wires, reckoned from the origin, missed
the contacts; with one gate contact the generator also sets the diffusion
0.18 um off its origin. Contacts were painted at the cut's size (0.15 um for
via1): in Magic a contact layer is drawn at the size of its metal overlap
and the cut grows on GDS output, so undersized ones wrote no cut. And the
script saved into build/layout/mag, where `load hipq_ring -force` read the
previous run's hipq_ring.mag and drew over it.

**Fix.** Each device is placed by `getcell DEF child 0 0 parent X Y` after
the generator has made its cell; the one-contact offsets are named values
(GOFF 0.18, GPAD 0.32); via1 and via2 are painted 0.26 and 0.28 um square;
the script deletes build/layout/mag before it starts. Magic's full rules and
the kit's KLayout deck then report no error, and LVS matches.
