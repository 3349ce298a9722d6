# cp: the running CMFB drained the filter in hold

**What failed.** With the CMFB left running while en is low, the common-mode
sense divider (2 x 2 MOhm across vctl) and the CMFB's output devices stay on
the filter. benches/blocks/cp_hold.sp, run 1 (en high, pump idle, no loop),
shows what that hold would do: vctl falls 192 mV in 10 us from +0.8 V at tt,
about 1.9% of the ring's frequency at Kvco/f = 0.1 per volt.

**Cause.** 0.2 uA flows through the divider from vcp to vcn at 0.8 V, and the
CMFB's pfet source on the higher output runs with less headroom than its
twin, adding about 0.1 uA; on 26.9 pF a side that is 19 mV/us of vctl.

**Fix.** en low now opens the sense (transmission gates between each output
and its 2 MOhm), cuts the CMFB outputs' gates from the amplifier and ties them
off (pfet sources to vdda, nfet sinks to vss). The amplifier keeps running, so
it restarts from its operating point when en rises. cp_hold.sp, run 2 (en
low, up and dn pulsing): vctl moves 5 uV in 10 us at tt.

**Since replaced:** the divider and its transmission gates went with the gate sense (doc/pump.md, "CMFB, sensed at gates"); in hold one pfet pulls vbpc to vdda and one nfet pulls vcne to vss, turning the CMFB's sources, tail and sinks off.
