# Tie deck: a start with the ties open gave ngspice a wrong operating point

**Seen.** The first tie deck (hipq.fit.tie_deck) started the sequencer's run
with pre 00 and the filter set by `.ic` to vctl = -0.8 V. Within 20 ns vcp
and vcn met at -0.6 V, below ground, and later sat together at 2.43 V; under
the 11 tie vctl read +0.459 V instead of -0.798 V (development run at tt,
schematic, ngspice outside signoff with the same header and cells).

**Cause.** With pre 00 the ladder's top switch is off and its taps (vhi,
vmid, vlo) hang on poly alone. The operating point under the `.ic` of
0.5 and 1.3 V put them at -2.5 to 4.6 V (10.9 and -8.8 V inside the
resistors' models), where the tie gates, off by their gate voltages, conduct
from their far side. The same deck with `.ic` at vdda/2 found the taps near
0 V, as the pump deck's copy B does (its run starts under 01, with the
ladder on).

**Fix.** The run starts under the 11 tie from vctl = -0.8 V, with the ladder
on, and opens the ties (00) at 0.2 us; the filter then stays at -pre_v (the
window's low end) with en low until the search's 01 at 0.5 us. The model's
tie case starts the same way (+pre=11 +vctl=-0.8). The pump deck is
unchanged.
