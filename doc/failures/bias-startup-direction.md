# bias: a start-up device from pg to ng conducted backwards at ff_cold

**Seen.** The first core had its start-up nfet between the pfet gate line pg
and the nfet gate line ng (gate on the start-up sense st). At tt and ss_hot
it started; at ff_cold (1.89 V, -40 C) the operating point sat at 1.3 uA
with st at 1.64 V, the start-up device on, and ng at 0.68 V, too low for the
sense nfet to turn it off.

**Cause.** The kit's pfet_01v8 has |Vth| near 1.0 V at L = 1 to 2 um, so at
10 uA the mirror diode holds pg about 1.25 V below vdda: pg (0.64 V) sat
below ng (0.68 V). The start-up device then ran from ng to pg, pulling ng
down and pg up, against the start: a second, stable low-current state.

**Fix.** The start-up nfet pulls pg to vss (it only needs to turn the mirror
on; the mirror then feeds M1). It is weak (0.42/8 um) so that the first
current overshoots by at most about 50 % (ff_cold). Started at every corner
from a 1 us supply ramp and from en (benches/blocks/bias_start.sp).
