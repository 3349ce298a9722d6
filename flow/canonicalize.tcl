# Run by the stock flow's synthesis (SYNTH_CANONICALIZE_TCL), after the
# sources are read and before its own synth.
# The freeze hold (rtl/hipq_freeze.sv, the module's one flop) has one
# asynchronous load that carries both the reset (load 0) and the set (load 1).
# The frontend gives every flop as an async-load flop; synth turns those whose
# loaded value is a constant into flops with a reset or set, but the hold's is
# a signal (rst_n), and the Liberty mapping (dfflibmap) takes no async-load
# flop. So the hold alone becomes a flop with asynchronous set and reset, as
# rtl/synth.tcl does: it maps to sky130_fd_sc_hd__dfbbp.
select -assert-count 1 {hipq_freeze*/t:$aldff*}
simplemap {hipq_freeze*/t:$aldff*}
dfflegalize -cell {$_DFFSR_PNN_} 01 {hipq_freeze*/t:$_ALDFF*}
select -assert-none {hipq_freeze*/t:$aldff*} {hipq_freeze*/t:$_ALDFF*}
select -assert-count 1 {hipq_freeze*/t:$_DFFSR_PNN_}
