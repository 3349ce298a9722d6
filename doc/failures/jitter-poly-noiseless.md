# Jitter bench: the filter's resistor made almost no noise in .noise

**Seen.** In the first .noise of hipq_cp + hipq_lf + hipq_bias at the lock
point (ss_hot), the filter's resistors gave 4e-14 A/rtHz each into the held
control node, where 4kT/R of a 33.9 kOhm resistor at 125 C is about
8e-13 A/rtHz: twenty times too little. Only the resistors' heads
(`rend1`, `rend2`, about 90 Ohm each) appeared among the generators.

**Cause.** The kit's poly resistors (res_xhigh_po, res_high_po) model their
body as a resistor whose value is an expression of its own voltages (the
voltage coefficients). ngspice turns such a resistor into a behavioural
source, which has no noise: every poly body in the kit is silent in .noise.

**Fix.** The bench takes the filter's resistor noise from Nyquist's theorem
instead: an AC analysis of a second hipq_lf, driven by 1 A at its control
node, gives the filter's impedance Z at the corner, and its thermal noise
at that node is 4 k T Re(Z), a side, both sides independent. The heads'
own noise, which the .noise still shows, is left out so as not to count it
twice. The other poly bodies stay silent and are named in doc/jitter.md as
left out: the pump's V/R reference (its reference resistor and its vdda/2
divider: their noise moves the up and dn currents together, so it cancels
while both are on, and in the idle state the currents go to the dump) and
the preset ladder (unpowered in use).
