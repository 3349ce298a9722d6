# logic: the netlist ran a cycle behind the RTL

**Seen.** A side-by-side run of the RTL and the synthesised netlist in the
sequence bench showed the netlist entering APPLY one ref cycle after the RTL,
at every shadowed write, with zero and with unit cell delays.

**Cause.** The netlist in build/rtl had been synthesised before the change in
logic-apply-two-cycles.md; the RTL had moved on. Netlists of the current RTL
(the generic one after `synth`, the one after abc, and the final netlist of
rtl/synth.tcl) matched the RTL output for output at every falling ref edge of
the whole bench, with zero cell delays.

**Fix.** benches/reset/run.py and rtl/tb/run.py synthesise a fresh netlist into
their work folder on every run unless one is named with --netlist, and the
`make synth` rule depends on every rtl/*.sv, rtl/synth.tcl and the log
checker. With unit delays (-DUNIT_DELAY=#1) the netlist still differs from
the RTL by a cycle at some handshakes and by one count in some windows: the
cell delays move fb's edges against ref's, which is what the crossings allow;
every check of the bench passes on both.
