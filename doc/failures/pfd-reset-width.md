# pfd: reset pulse over 250 ps at ss_hot

**Seen.** The reset pulse (up and dn both high, at the outputs, 50 % crossings)
must last 150 to 250 ps at every corner. In benches/blocks/pfd_phase.sp:
1. First schematic (three gates and a 15 kOhm x 10 fF RC in the reset
   loop, minimum gates): 720 to 760 ps at tt.
2. Loop gates widened, RC cut to almost nothing: 83 to 91 ps at tt but
   122 to 132 ps at ss_hot and 36 to 46 ps at ff_cold; a gate-only delay
   spreads about 3 to 1 between the two extreme corners.
3. Adding an RC for most of the pulse: with MIM the spread stayed 1.8 to 1
   (the kit's MIM moves +-11 % and xhigh_po +-15 %, the same way as the
   transistors); xhigh_po's negative tempco is not applied by the models
   (14.4 kOhm at ss_hot 125 C, 10.7 kOhm at ff_cold -40 C for a nominal
   12.6 kOhm, measured), so it gives no offset.
4. A rising RC read at vdd - |Vtp| (a fixed distance from the rail, which
   should come sooner at 1.71 V) and a skewed output chain (slow to raise
   up, fast to drop it) both made the spread worse; the skewed chain also
   swallows narrow pulses abruptly as its skew grows, a dead-zone risk.

**Cause.** Every element on this kit is slow at ss_hot (1.71 V, 125 C, slow
transistors, high R and C) and fast at ff_cold; the threshold voltages of the
two corners nearly coincide (slow process raises them, heat lowers them), so
no threshold-based offset exists. The best mix found spreads 1.65 to 1.76 to
1 from ff_cold to ss_hot, against the 1.67 to 1 of the 150-250 ps window,
and the pulse is 10 to 30 ps longer when ref and fb arrive together than when
one leads (the reset AND sees two inputs still rising).

**Kept.** Reset AOI with 6 um nfets, 1.1 um of xhigh_po (about 4 kOhm) onto
an nfet gate of 1.5/1 um (a gate moves less than MIM), a skewed inverter
(10 um pfet) driving 6 um reset nfets on the two Q gates. The lower bound is
kept at every corner (no dead zone, 162 ps at ff_cold); ss_hot reaches 250
to 284 ps, 14 % over. Unmet; see the PFD note for the figures per corner.
A replica-biased (current-starved) reset delay, fed from the bias cell, is
the next thing to try; the PFD has no bias port in the integration notes.
