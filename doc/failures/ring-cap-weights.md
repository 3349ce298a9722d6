# hipq_ring: binary capacitors that did not step binarily

**Seen.** With equal MIM units (1.15 x 1.15 um) weighted 1, 2, 4, 8, 16, the
tt sweep stepped 3.0 to 3.8 % on bit 0 but 8.7 % at the 7 -> 8 carry and
13.9 % at 15 -> 16: far from the 4.5 % geometric step, and the carries are
where overlap fails first.

**Cause.** An off capacitor is not gone: it stays in series with its switch
node (the 3 fF wire estimate plus the switch's junction). A bit's swing is
C - C Cx / (C + Cx); with Cx near 3.4 fF, bit 0's 3.5 fF unit swung only
1.8 fF, while bit 4's 56 fF swung 48 fF, 27 times as much instead of 16.
The strength half of each bit, scaled by transistor multiplicity, was
nearly binary; the capacitive half was not.

**Fix.** Each bit's MIM unit is sized so that its swing is binary: 1.41,
1.29, 1.22, 1.17, 1.15 um squares for bits 0 to 4 (swings of about 3, 6, 12,
24 and 48 fF). The carries now step within the run of the other codes.
