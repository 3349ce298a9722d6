# flow: the stock synthesis left the freeze hold unmapped

**Seen.** The first run of the stock flow's synthesis (OpenROAD-flow-scripts,
SYNTH_HDL_FRONTEND = slang) stopped at its final `check -assert`:
"Cell hipq_ctrl.u_freeze.hold$_ALDFFE_PPP_ is an unmapped internal cell of
type $_ALDFFE_PPP_".

**Cause.** The freeze hold (rtl/hipq_freeze.sv) has one asynchronous load
that carries both the reset and the set (doc/failures/logic-freeze-two-async-controls.md).
The SystemVerilog frontend gives every flop as an async-load flop; synth turns
those that load a constant into flops with a reset or a set, but the hold
loads a signal (rst_n), and the flow's Liberty mapping (dfflibmap) takes no
async-load flop. The project's own synthesis (rtl/synth.tcl) had met this
and legalises the hold to a flop with set and reset before mapping; the stock
flow has no such step. A first hook that selected every async-load flop
failed its own count (69 of them, all but one loading a constant).

**Fix.** flow/canonicalize.tcl, run by the flow as SYNTH_CANONICALIZE_TCL
(a documented hook of the stock synthesis, after the sources are read):
the one async-load flop of hipq_freeze is split to a fine-grained cell and
legalised to `$_DFFSR_PNN_`, with counts asserted before and after. It maps to
sky130_fd_sc_hd__dfbbp_1 as in rtl/synth.tcl; the rest of the synthesis is
the stock flow's. 146 flops come out (136 dfrtp, 9 dfstp, 1 dfbbp), as from
rtl/synth.tcl.
