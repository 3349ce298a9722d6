# pfd: the design deck crashed ngspice after 30 cycles

**Seen.** The first version of benches/blocks/pfd_phase.sp ended in a
segmentation fault of ngspice partway through its loop over the cycles, at a
different cycle after each edit.

**Cause.** Two faults in the deck, not in the circuit: `compose offs values
-3n -3n 0 -2n ...` is read as arithmetic (`-3n -3n` is one value), so the
list held 31 offsets instead of 54, and the loop then wrote past the end of
vectors made with `vector(ncyc)`, which ngspice does not check; a
continuation line (`+`) inside .control is not joined either.

**Fix.** Negative values in parentheses, the whole list on one line, a check
that the list holds 54 cycles, and crossing times measured with `meas ...
when` into fixed-length vectors. Each cycle's crossings print once under
their own names (cK_up_rise and so on).
