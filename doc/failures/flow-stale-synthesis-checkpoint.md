# flow: a rerun read the synthesis checkpoint of the run before

**Seen.** After flow/canonicalize.tcl was added to flow/config.mk, the next
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk synth` stopped on
the same unmapped flop as before, and its log showed no sign of the hook.

**Cause.** The stock flow's make rules follow the RTL files, not the
configuration: the canonicalised design (1_1_yosys_canonicalize.rtlil) of
the earlier run was newer than every source, so make kept it and the hook
never ran. A bench that reused a work folder could likewise report a layout
built from an older configuration or SDC.

**Fix.** benches/flow.py empties its work folder ($SIGNOFF_DIR/flow, or
build/flow) before every run and reads nothing it did not make in that run;
each run of the flow is whole (about 9 minutes on one thread).
