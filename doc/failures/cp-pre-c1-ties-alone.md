# Pump: ties on C1 alone left vctl behind C1

**Seen.** The first cut of the fix for the ties' slow tail moved the six
tie gates from the outputs to C1's nodes. C1 then settled in tens of ns,
but vctl lagged it: at ss_hot, 160 ns after a change from 10 to 11, vctl
was still 0.17 V from its level while C1's difference was 0.05 V off
(cp_pre, ss_hot, schematic, development run of 2026-12-21).

**Cause.** With no tie at the outputs, vcp and vcn follow C1 only through
R and the output's own capacitance: C2, the 20 fF of wire, and the pump's
own output devices and CMFB sense gates, about 1.5 pF in all, a second
pole near 50 ns in series with C1's. The close (8 reference cycles, 160 ns
of tie before the loop starts) then hands the loop a larger error.

**Fix.** The output gates stay (nfet 2 um, pfet 4 um, as before) beside the
new C1 gates: vctl now follows the tap at once and C1 behind it. At ss_hot
the same step is 40 mV off at 0.16 us and 0.002 mV at 0.64 us, and a
change to 01 is 0.14 mV off at 0.16 us (cp_pre, ss_hot, 2026-12-21).
