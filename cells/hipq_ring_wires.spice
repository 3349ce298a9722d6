* hipq_ring_wires: the inner wire estimates of hipq_ring while it is a
* schematic (HIPQ architecture, Blocks: every net carries an estimated wire
* capacitor until a layout replaces it). Benches instantiate it beside the
* ring on the ring's hierarchical node names (hipq.benchlib.ring_wires);
* once the ring is simulated from its extracted layout it is left out.
* It is a bench file, not part of the cell: the schematic that LVS compares
* holds no ideal element. The 20 fF wires from the ring's outputs to
* hipq_qbuf are between blocks: hipq_analog.spice and the benches carry them.
*
* Estimates from the ring's planned floorplan (46 x 52 um: core, V-to-I and
* legs, a 5 x 4 bank of MIMs), reckoned per net from the wire lengths of the
* plan and Magic's sky130A per-um figures (metal1 to metal4, about 0.10 to
* 0.12 fF/um in dense routing); junctions are the devices' own (AD/PD in
* the schematic), so they are not counted here.
.subckt hipq_ring_wires vss n1p n1n n2p n2n sp vbp na nc pa s1p s1n s2p s2n t1p t1n t2p t2n
+ xp_0 xp_1 xp_2 xp_3 xp_4 bn0 bn1 bn2 bn3 bn4
+ c1p_0 c1n_0 c2p_0 c2n_0 c1p_1 c1n_1 c2p_1 c2n_1 c1p_2 c1n_2 c2p_2 c2n_2
+ c1p_3 c1n_3 c2p_3 c2n_3 c1p_4 c1n_4 c2p_4 c2n_4
* ring nodes: core 12 um (li/m1) + across the axis 12 um (m2) + a 33 um trunk
* to the bank (m2, all four drawn the same length so that the phases see
* equal loads) + a 27 um row bus over the MIMs (m4) + 3 um to the first
* buffer's gate: 12 x 0.12 + 12 x 0.10 + 33 x 0.10 + 27 x 0.10 + 3 x 0.12
cn1p n1p vss 9f
cn1n n1n vss 9f
cn2p n2p vss 9f
cn2n n2n vss 9f
* sp, the pull-ups' shared source: core m1 15 um, m2 bus along the legs 25 um
csp sp vss 4f
* start stacks' middle nodes: li between the two series nfets, 3 um
cs1p s1p vss 0.5f
cs1n s1n vss 0.5f
cs2p s2p vss 0.5f
cs2n s2n vss 0.5f
ct1p t1p vss 0.5f
ct1n t1n vss 0.5f
ct2p t2p vss 0.5f
ct2n t2n vss 0.5f
* V-to-I inner nets and the legs' bias line: li/m1 5 to 15 um
cvbp vbp vss 2f
cna na vss 2f
cnc nc vss 2f
cpa pa vss 2f
* each leg's middle node (leg to its switch): li/m1 4 um
cxp_0 xp_0 vss 0.5f
cxp_1 xp_1 vss 0.5f
cxp_2 xp_2 vss 0.5f
cxp_3 xp_3 vss 0.5f
cxp_4 xp_4 vss 0.5f
* inverted bit lines: m2 up a bank column, 33 um, and the switch gates' poly
cbn0 bn0 vss 4f
cbn1 bn1 vss 4f
cbn2 bn2 vss 4f
cbn3 bn3 vss 4f
cbn4 bn4 vss 4f
* band capacitors' plates (switch nodes): the MIM bottom plate (m3, 12.4
* aF/um2 and 41 aF/um of edge, x 1.5 where li/m1 run under it) with its via
* stack and 2 um of m1: 1, 1, 1.5, 2 and 3 fF for bits 0 to 4
cc1p_0 c1p_0 vss 1f
cc1n_0 c1n_0 vss 1f
cc2p_0 c2p_0 vss 1f
cc2n_0 c2n_0 vss 1f
cc1p_1 c1p_1 vss 1f
cc1n_1 c1n_1 vss 1f
cc2p_1 c2p_1 vss 1f
cc2n_1 c2n_1 vss 1f
cc1p_2 c1p_2 vss 1.5f
cc1n_2 c1n_2 vss 1.5f
cc2p_2 c2p_2 vss 1.5f
cc2n_2 c2n_2 vss 1.5f
cc1p_3 c1p_3 vss 2f
cc1n_3 c1n_3 vss 2f
cc2p_3 c2p_3 vss 2f
cc2n_3 c2n_3 vss 2f
cc1p_4 c1p_4 vss 3f
cc1n_4 c1n_4 vss 3f
cc2p_4 c2p_4 vss 3f
cc2n_4 c2n_4 vss 3f
.ends hipq_ring_wires
