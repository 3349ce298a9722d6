# hipq_ring (drawn): range, Kvco/f and overdrive at the slow and cold crossing

**Seen.** The ring bench on the extracted ring at ss_cold (ss, 1.71 V,
-40 C, nominal R and C; `signoff sim benches/corners.toml ring --corner
ss_cold`, run of 2026-12-21 16:28) read fmax_mhz 758.0 against at least
800, kvco_min 0.0757 against at least 0.08, kvco_slope_min 0.0632 (band 0,
-0.8 to -0.4 V) against at least 0.08 and ctl_vov_min_v -0.055 V against
at least 0.15. Overlap (6.54 %), stalls, starts, kvco_max, kvco_slope_max
and the device count held. At ss_hot the same ring reads 824.5 MHz at the
top and 0.185 V of overdrive. With high R and C at the same transistors,
supply and temperature (ss_cold_highrc, run of 18:33) the top band falls
further, to 737.7 MHz, and the least local slope reads 0.0696.

**Cause.** The ring's current comes from lvt devices near threshold, and
their threshold rises in the cold. MCA and MCB (pfet_01v8_lvt 0.42/0.35)
see about 0.46 V of gate drive at the window's weak end, and at ss and
-40 C that is 0.055 V under their threshold: at vctl = -0.8 V MCB is off,
at +0.8 V MCA is off, so the V-to-I's difference current flattens at both
ends and the local slope falls to 0.063 at band 0's bottom segment. The
legs and MPR keep only 0.12 to 0.16 V of overdrive (0.18 to 0.20 V at the
three corners), so the legs' current at a given control is lower cold than
hot and the top band stops short of 800 MHz. It is the same cause as the
held band's drift over temperature (HIPQ design review, L8 and T5).

**Fix.** Not made here. The ring's redesign (HIPQ architecture, changes
after the third review) takes it: a V-to-I whose control devices stay above
threshold at every corner and crossing, and a legs' current near flat over
temperature, with the top band at least 6 % above 800 MHz at the check's
tie level at ss_hot and at this crossing. Until then the rows range_high,
kvco_low, kvco_slope_low and ctl_overdrive are missed at ss_cold, and
range_high, kvco_slope_low and ctl_overdrive at ss_cold_highrc.
