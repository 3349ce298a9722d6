# logic: the freeze hold would not synthesise

**Seen.** The first rtl/synth.tcl run stopped in the SystemVerilog frontend
(read_slang) with "multiple asynchronous loads unsupported" on the freeze
hold of rtl/hipq_freeze.sv, written as a flop with two asynchronous controls:
`always_ff @(posedge clk or negedge rst_n or posedge frz)`, reset by por and
set by stuck or the reference watch.

**Cause.** The frontend takes one asynchronous control per flop. Dropping the
reset would have left a flop that por does not clear; making the set
synchronous would have lost the freeze while the reference is gone, when the
ref domain has no edge to take it.

**Fix.** One asynchronous load carries both: `aload = ~rst_n | frz` loads
`rst_n`, so reset loads 0 and a freeze loads 1 (reset wins when both are
active). Yosys turns it into a flop with set and reset, `dfflegalize` is told
to use `$_DFFSR_PNN_`, and it maps to sky130_fd_sc_hd__dfbbp_1. The sequence
bench (rtl/tb/seq_tb.sv) checks en falling within a few gate delays of stuck
and of the watch's flag, on the RTL and on the netlist.
