# logic: the reset test read lor as unknown with fb stopped

**Seen.** The first run of the reset test (benches/reset/reset_tb.sv) on the
RTL counted 2 unknown bits with fb stopped: `lor` was X both in reset and
after it. With fb running it counted 0.

**Cause.** The bench held por_n low from time 0. An event simulator applies an
asynchronous reset only on a change of the reset net; a net that is low from
the first instant gives the fb-domain flops no falling edge, and with fb
stopped they get no clock edge either, so their `if (!rst_n)` branch never
ran. In silicon the reset is a level and those flops are cleared. The ref
domain was cleared because its clock ran.

**Fix.** The bench starts with por_n high and pulls it low at 1 ns (every flop
is X until then), as a power-on reset that asserts after time 0. The test then
reads 0 unknown bits on the RTL and on the netlist, fb running or stopped. A
run with por_n never asserted counts 94 unknown bits on the netlist, so the
count does see a reset that fails.
