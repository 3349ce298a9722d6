# pfd: the sampled wide flag could not be written in the reset window

**Seen.** In the second cut of hipq_pfd (benches/blocks/pfd_phase.sp, tt), wide
rose at the first long up-dn difference (fb 2 ns early) and stayed high
through every later cycle, down to zero phase. The flag was a static latch:
an inverter on the timer, a pass gate open while both flops were set, a
forward inverter onto the port and a 0.42/1 um keeper.

**Cause.** The window in which both flops are set is the reset pulse, about
200 ps at tt, and the pass gate's nfet (gated by the reset) passes a high
level badly. Within the window the storage node only reached 0.96 V, then
1.1 V with a wider pass gate, against a forward inverter that still drove
20 fF of port: the keeper pulled the node back once the window closed.

**Fix.** The flag became a set-reset node: the timer's threshold output sets
it at once through one nfet, whenever the XOR outlasts about 0.4 ns; a stack
of three 4 um pfets (threshold output low, ub low, db low) clears it in the
both-set window; en low clears it through one pfet; the keeper is 0.42/4 um.
The clear now reaches 1.75 V within the window and the flag follows the
sweep at every corner (wide_errors = 0 at tt, ss_hot and ff_cold). A flag
set during a dn-led difference can rise before the reference edge of that
cycle; the logic then reads the newer cycle's answer, which is the same
question.
