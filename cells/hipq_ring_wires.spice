* hipq_ring_wires: the inner wire estimates of hipq_ring while it is a
* schematic (HIPQ architecture, Blocks: every net carries an estimated wire
* capacitor until a layout replaces it). Benches instantiate it beside the
* ring on the ring's hierarchical node names (hipq.benchlib.ring_wires);
* once the ring is simulated from its extracted layout it is left out.
* It is a bench file, not part of the cell: the schematic that LVS compares
* holds no ideal element. The 20 fF wires from the ring's outputs to
* hipq_qbuf are between blocks: hipq_analog.spice and the benches carry them.
*
* Estimates: 8 fF on each ring node (its gates, the band capacitors' top
* plates and the first buffer reached over the core), 3 fF on every other
* inner net (source nodes, start stacks, switch nodes, band lines).
.subckt hipq_ring_wires vss n1p n1n n2p n2n s1p s1n s2p s2n sp sn
+ xp_0 xn_0 xp_1 xn_1 xp_2 xn_2 xp_3 xn_3 xp_4 xn_4
+ bn0 bn1 bn2 bn3 bn4
+ c1p_0 c1n_0 c2p_0 c2n_0 c1p_1 c1n_1 c2p_1 c2n_1 c1p_2 c1n_2 c2p_2 c2n_2
+ c1p_3 c1n_3 c2p_3 c2n_3 c1p_4 c1n_4 c2p_4 c2n_4
* ring nodes
cn1p n1p vss 8f
cn1n n1n vss 8f
cn2p n2p vss 8f
cn2n n2n vss 8f
* start stacks' middle nodes
cs1p s1p vss 3f
cs1n s1n vss 3f
cs2p s2p vss 3f
cs2n s2n vss 3f
* inverter source nodes
csp sp vss 3f
csn sn vss 3f
* band strength legs' middle nodes
cxp_0 xp_0 vss 3f
cxn_0 xn_0 vss 3f
cxp_1 xp_1 vss 3f
cxn_1 xn_1 vss 3f
cxp_2 xp_2 vss 3f
cxn_2 xn_2 vss 3f
cxp_3 xp_3 vss 3f
cxn_3 xn_3 vss 3f
cxp_4 xp_4 vss 3f
cxn_4 xn_4 vss 3f
* inverted band lines
cbn0 bn0 vss 3f
cbn1 bn1 vss 3f
cbn2 bn2 vss 3f
cbn3 bn3 vss 3f
cbn4 bn4 vss 3f
* band capacitors' switch nodes
cc1p_0 c1p_0 vss 3f
cc1n_0 c1n_0 vss 3f
cc2p_0 c2p_0 vss 3f
cc2n_0 c2n_0 vss 3f
cc1p_1 c1p_1 vss 3f
cc1n_1 c1n_1 vss 3f
cc2p_1 c2p_1 vss 3f
cc2n_1 c2n_1 vss 3f
cc1p_2 c1p_2 vss 3f
cc1n_2 c1n_2 vss 3f
cc2p_2 c2p_2 vss 3f
cc2n_2 c2n_2 vss 3f
cc1p_3 c1p_3 vss 3f
cc1n_3 c1n_3 vss 3f
cc2p_3 c2p_3 vss 3f
cc2n_3 c2n_3 vss 3f
cc1p_4 c1p_4 vss 3f
cc1n_4 c1n_4 vss 3f
cc2p_4 c2p_4 vss 3f
cc2n_4 c2n_4 vss 3f
.ends hipq_ring_wires
