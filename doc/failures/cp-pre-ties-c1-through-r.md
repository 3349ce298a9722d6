# Pump: the preset ties left C1 to follow through R

**Seen.** The ties of pre 01, 10 and 11 held the pump's outputs (vcp, vcn)
through about 3 kOhm of gates from the ladder's taps (about 10 kOhm). At
ss_hot vctl reached 63 % of a tie's step in 13.1 ns, 90 % in 757 ns, with a
slow tail of 1181 ns (model bench, ss_hot, schematic). The sequencer counts
fb from 0.64 to 1.92 us after each change of pre, so the check read a vctl
still some 5 % of its step short. The model kept one pole of 231.6 ns (the
same area), which settles within the wait: its check counts read high, and
its cold start and corner cases were optimistic (HIPQ design review, T2).

**Cause.** C2 (0.98 pF at ss_hot) follows the outputs in nanoseconds, but
C1 (29.2 pF) charges only through R (33.9 kOhm) and the tie's own
resistance: a time constant near (R + R_tie) C1, about 1.2 us.

**Fix.** The ties now drive C1's nodes too: hipq_lf gives zp and zn as
ports, and six more gates (nfet 10 um, pfet 20 um) tie them to the taps,
about 0.34 kOhm, beside the output gates. The ladder is a fifth of its
old resistance (8 kOhm, 225 uA while tied), about 1 kOhm a side at the
10 and 11 taps. At ss_hot a 10 to 11 step now comes within 1 % in 0.20 us
and is 0.002 mV off at 0.64 us (cp_pre, ss_hot, 2026-12-21). The model
fits the three resistances from the pump deck's tie sequence and solves
the filter's two nodes under a tie; the project's row tie_agreement holds
its counts to the transistors' over the check's window.
