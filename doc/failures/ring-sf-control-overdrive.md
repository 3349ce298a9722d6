# hipq_ring (redesign): the control pfets at the sf corner

**Seen.** The ring bench at sf (`signoff sim benches/corners.toml ring
--corner sf`, 1.80 V, 25 C, this revision) read kvco_slope_min 0.0774 per
V (band 0, -0.8 to -0.4 V; every other figure met) and ctl_vov_min_v
0.026 V: MCB at vctl = -0.8 V and MCA at +0.8 V. At tt, ss_hot, ff_cold and
fs the same devices keep 0.25 V or more there (0.251, 0.285, 0.288 and
0.483 V from the bench's operating points) and the least slope is 0.082 to 0.095.

**Cause.** MCA and MCB (pfet_01v8_lvt 0.42/0.35) see 0.5 V of gate drive
at the window's weak end (vcp or vcn at vdda/2 + 0.4 V). At sf their
threshold rises to about 0.47 V, so the weak device nears weak inversion;
the difference of the two currents, linear in vctl while both conduct in
strong inversion, flattens at that end, and with it Kvco/f.

**Fix.** Not made here. Candidates, for the V-to-I stage: control devices
with more gate drive at the weak end (a level that does not load vcp and
vcn), or a standing current in each control device that keeps it in strong
inversion (a current source beside each, its current cancelled in the
mirrors). Row kvco_slope_low stays unmet at sf until then.
