# pfd: wide stayed high once set

**Seen.** In benches/blocks/pfd_phase.sp at tt, wide rose at the first long
pulse and stayed high through every later cycle, including 230 ps pulses at
zero phase. A shorter run showed the threshold depended on wide's last value:
from low it needed a 0.44 ns pulse, from high a 0.33 ns pulse kept it high.

**Cause.** The wide delay had been cut to 8 kOhm onto its own node (about
40 ps), so wd, the squared delayed pulse, rose about 0.15 ns after any pulse
began; the flop's master (minimum pass gate) could not be overwritten to
low within a 230 ps pulse before wd came back high. The threshold was set by
a race, not by the delay.

**Fix.** A real delay again (1.3 um of xhigh_po, about 4 kOhm, onto 10 fF
of MIM) and a pass gate and inverters of 1/2 um that overwrite the master
within one short pulse. The threshold is then 0.39 to 0.44 ns at tt from
either state, 0.49 to 0.59 ns at ss_hot and 0.28 to 0.34 ns at ff_cold
(gate delays dominate its spread); locked pulses (the reset pulse alone,
at most 0.29 ns) stay below it at every corner.
