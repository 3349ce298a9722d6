# Pump: m on the kit's poly resistor changed nothing

**Seen.** To cut the preset ladder to a fifth of its resistance, each of
its four resistors was given mult = 5 (netlisted as mult=5 m=5). cp_pre
read the same supply power with the ladder on as before, 0.262 mW at tt
(45 uA in the ladder, not 225), and vctl took 0.70 us to come within 1 %
of a 1.6 V step (development run of 2026-12-21).

**Cause.** The kit's poly resistor is a subcircuit of two behavioural
resistors (r = an expression of their voltage); the instance's m does not
reach them, and mult enters only the mismatch term. ngspice gives no
warning.

**Fix.** The ladder's resistors are single devices of the 2.85 um wide
xhigh poly (2.98, 2.37, 2.37 and 2.98 um long: 2.22, 1.78, 1.78 and
2.22 kOhm with their ends). cp_pre now reads 0.594 mW with the ladder on
at tt, 0.181 mW off: 229 uA in the ladder. No kit resistor in the pump
carries m.
