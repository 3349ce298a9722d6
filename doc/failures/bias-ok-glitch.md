# bias: ok rose before the current was good

**Seen.** Two faults of the current-good flag on the first schematics, in
benches/blocks/bias_start.sp:
1. With en tied high, ok followed the supply up from about 0.8 V of a 1 us
   ramp at tt and ss_hot (up to 1.0 V at ss_hot) and fell again once the
   core started, a false ok of 100 to 200 ns.
2. Started from en at ff_cold, ok rose while the start-up overshoot still
   held the output current at 1.3 to 1.5 times its final value.

**Cause.** 1: the comparator node floated low while the core carried no
current, and the logic after it read "low" as "good"; below 1 V of supply no
01v8 pfet conducts, so nothing could define it. An earlier polarity (good =
comparator high) failed the other way: at the start-up kick the pfet copy
raised the comparator before the replica's diode node had charged. 2: the
comparator only checks the lower bound (current above 0.8 of final); it has
no upper one.

**Fix.** ok is raised only by a 2.5 uA copy of the core current (no current,
no ok), pulled down by the comparator, by en low and at power-up by an nfet
whose gate is pg (which follows vdda while the core is off). An lvt pfet in
the next inverter conducts from about 0.5 V of supply, before any 01v8 pfet,
so ok is held low through the ramp. The start-up kick was weakened (see
bias-startup-direction.md) and 55 fF of MIM on the flag's node delay it
about 20 ns, past the overshoot. The comparator trips at 0.84 to 0.86 of the
final current at the three corners (pg forced in a DC sweep); in the runs ok
rose at 0.94 to 1.06 of it.
