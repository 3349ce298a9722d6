# model: the band check counts before the presets have settled

**Seen.** On the model's test fit (tt values typed from doc/; the ties as
a 10 kOhm source at each output, `pre_r_ohm`), the corner case's targets
2.5 % inside band 0's bottom and band 31's top ended in CAL_FAIL at N = 10
and N = 16, and so did the target midway between bands 28 and 29 at N = 10;
N = 16 at 50 MHz needed the check's one move (band 21 to 22) and locked at
15.7 us instead of about 12 (model, test fit, not a corner's fit).

**Cause.** A tie pulls vcp and vcn at once, but C1 follows only through R:
the output jumps about three quarters of the way (R_t against R) and the rest
comes with (R + R_t) C1, about 1 us (doc/pump.md: 2.0 to 3.3 us to 1 % of
the 1.6 V step). The sequencer waits 8 reference cycles (160 ns at 50 MHz,
71 ns at the 113 MHz of that N = 10 target) after each change of pre and then
counts for 64 cycles, so the check counts a band at about +-0.6 V on
average, not +-0.8 V: the bracket it demands (2 % each side) is narrower
than the one the ring bench measures, and a band that holds the target
within +-0.8 V fails. With the presets modelled as a single 20 ns pole
(fully settled) every one of these targets locked.

**Fix.** Not made here: the sequencer's settling before a count has to
cover the tie's slow part (about 3 us, or a count that starts once vctl has
settled), or the tie has to charge C1 directly. The model keeps the tie's
two time constants when the fit gives `pre_r_ohm`; the model bench fits only
`pre_tau_s` (the single pole with the same integrated error) today.

Fixed (the logic's half): rtl/hipq_seq.sv waits 32 ref cycles (T_PRESET, 0.64 us) before every CHECK count and before the first step of every search; the later search steps keep 8. Corner case on the model bench's tt fit: logic_failures 3 -> 2 (28/29 at N = 10 locks); on the 10 kOhm test fit 5 -> 4. Band 31's top still fails on the check's count quantisation (doc/failures/logic-check-band-end-quantised.md), and with a 10 kOhm tie 0.64 us is under one time constant of C1: the stiffer ties remain the circuit's half (model, not a corner run).
