# Loop: looser ngspice options halved the run and moved its figures

**Seen.** To cut the transistor loop's wall time, the tt run's own deck
(hipq.tloop, schematic, band 21, preset +0.3453 V, 1.58 us) was run again
with `.option bypass=1 vntol=1e-5 abstol=1e-11` added, nothing else changed.
On a 181 ns piece of the deck those options had cut the device-load time by
36 % (bypass) and the Newton iterations by 16 % and rejected time points
from 1508 to 531 (vntol, abstol; reltol 2e-3 with them). The whole run took
563 s against 1096 s with ngspice's defaults, but its figures moved:

| figure | defaults | bypass, vntol 1e-5, abstol 1e-11 |
|---|---|---|
| f_open (last 32 ns before the close) | +274 ppm | +739 ppm |
| settled (lock error under 30 ps) | 0.92 us after the close | 1.14 us |
| lock_err_ps, last 20 cycles | 10.22 | 11.07 |
| ref_spur_dbc, last 40 cycles | -57.4 | -46.4 |
| static offset, last 20 cycles | -14.0 ps | -405.2 ps |
| up / dn width at the pump | 246 / 237 ps | 222 / 632 ps |
| settled vctl | +0.3262 V | +0.2964 V |

**Cause.** Not separated (no run was left for it). Both changes act where
this loop is weakest: the pump's leak and the band bank's floating plates
(failure note loop-ring-plate-creep) move on currents of picoamperes to
nanoamperes, which abstol 10 pA and a bypass that skips a device whose
terminals moved under the tolerances no longer follow.

**Fix.** The run keeps ngspice's default tolerances (tloop.OPTIONS is
empty); its time is cut by its length instead. An option change needs this
same comparison on the whole run before it is used.
