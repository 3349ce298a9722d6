# cp: the first gate-sensing CMFB held the common mode 15 to 40 mV off

**What failed.** The first cut of the gate-sensing CMFB (an inverter on each
output into a self-biased load, a replica at vdda/2, an nfet-lvt error pair
on 2.5 uA from ib_cmfb driving the sources, and fixed sinks mirrored from the
ib_cmfb diode at L = 20) met the leak (3 to 5 nA at vctl = +-0.8 V) but held
(vcp + vcn)/2 at -14 mV (tt), -2 mV (ss_hot) and -26 mV (ff_cold) at
vctl = 0 after 60 us (scratch decks at /tmp, schematic). An earlier try
without the pair, whose output currents came straight from the self-biased
sense nodes, spread its CMFB current 0.08 to 0.57 uA over corners and leaked
22 nA at ss_hot.

**Cause.** The sense nodes sit at 0.55 to 0.85 V. Under an nfet pair the tail
kept 0.1 to 0.25 V and left saturation at ff_cold, so the controlled sources
fell short of the fixed sinks and the loop settled where the pair was steered
well off balance (xs - ys = 69 mV at ff_cold). The sense devices' own current
is set by their thresholds, not by a reference, so any output current taken
from them moves with the corner.

**Fix.** A pfet-lvt pair (W 8, L 2, low Vgs) whose tail, the fixed sources
and a bias diode are one L = 20 pfet unit (12 : 1 : 12, 0.21 uA a unit) fed
from one ib_cmfb unit, and sinks that are one unit of a 6-unit nfet diode on
the pair's output: the source and sink currents are ratios of one reference,
and the tail keeps 0.3 V or more. Common-mode error: +2 to +3 mV at vctl = 0,
+3 to +18 mV at vctl = +-0.8 V over tt, ss_hot and ff_cold (cp_leak.sp and
the scratch 60 us runs).
