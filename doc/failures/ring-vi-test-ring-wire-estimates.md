# Ring V-to-I: test rings run without the ring's wire estimates

**Seen.** The V-to-I's test rings (build/h_vi/mkring.py, from the first
cut's hipq_ring netlist) were simulated for most of this work with no
estimated wire capacitance on the ring nodes, inner nets or outputs: a
count of the capacitors in build/h_vi/ring_k.spice found only the six that
the script itself adds (the legs' drains and vbp).

**Cause.** The project moved the ring's wire estimates out of the cell
(commit "The ring's schematic holds no ideal element", 03:12) into
cells/hipq_ring_wires.spice, which benches/ring.py places through
hipq.benchlib.ring_wires and ring_out_wires. The test-ring bench
(build/h_vi/ring_pts.py) built its own deck frame and never called them,
and the new include names the redesigned ring's nets, not the test ring's.

**Fix.** mkring.py now writes the first cut's estimates into the test ring
(8 fF on each ring node, 3 fF on every inner net, 20 fF on each output);
ring_w (vi.spice with these estimates) is the run the findings quote for
the chosen circuit. Earlier runs are labelled there as without wire
estimates.
