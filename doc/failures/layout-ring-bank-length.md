# Layout: a longer core length broke the bank's rules

**Seen.** A trial resize of layout/hipq_ring.tcl's core (a copy in a
scratch tree: inverters 8/6 um, latches 4/3 um, buffers 6/2 um, all at
0.3 um length) gave 76 diff/tap.3 and 200 met1.2 errors in Magic's rules,
all in the band bank, none in the core.

**Cause.** The bank's switch devices (MT, MK) and the bit inverters took
their length from the core's named value, L_CORE, while the bank's columns
are laid out at fixed offsets for 0.15 um devices: at 0.3 um their drains
closed on the neighbouring device and the plate strap's vias.

**Fix.** The bank has its own length, L_SW (0.15 um, the schematic's), and
the start stacks theirs, L_ST; the rows and the core's column pitch follow
the widest and longest core devices (W_NMAX, W_PMAX, PITCH). The same trial,
and one at 0.6 um (inverters 12/9, latches 6/4.5, buffers 8/4 um), then
passes Magic's and KLayout's rules; its LVS needs the schematic at those
sizes and was not run.
