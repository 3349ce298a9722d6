# model: the relock check in LOCKED passed before the relock

**Seen.** In the logic bench's reference loss in LOCKED, each loss after the
first came 1 us after the return instead of 1 us after the next LOCKED, so
the losses fell in FREEZE, RESTART or LOCKING, and the check failed at
return phase 2 or 5 with "LOCKED not reached".

**Cause.** Without the reference the sequencer does not move (it is clocked
by it): the state still reads LOCKED when the reference returns, and the
check's wait for LOCKED returned at once.

**Fix.** After each return the check waits for FREEZE (20 cycles at most)
and then for LOCKED (300 cycles at most), so a loop that never left LOCKED
fails too. The case passed with all 16 phases.
