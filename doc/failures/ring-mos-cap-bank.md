# hipq_ring: MOS band capacitors that did not switch off

**Seen.** The first capacitive half of the band bank used pfet gate
capacitors on the ring nodes with source and drain on the inverted band bit
(no switch device). Lengthening those capacitors from 2.0 to 2.7 um slowed
band 31 (every capacitor "off") by 16 % and band 0 (every capacitor "on") by
only 20 %: the bank was mostly on in both states.

**Cause.** With source and drain at 0 V the channel cannot invert, but the
gate still sees the depletion capacitance to the n-well, in series with the
oxide: roughly 40 % of the inverted value. The "off" state kept most of the
capacitance, so the capacitive bits barely stepped and the top band lost
speed.

**Fix.** Each band capacitor is a kit MIM (cap_mim_m3_1) from the ring node
to a switch node, with an nfet switch to vss gated by the inverted band bit.
Off, the MIM sits in series with the switch's junction and its 3 fF wire
estimate, a small fraction of its value.
