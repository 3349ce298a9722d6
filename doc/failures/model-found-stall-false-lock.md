# model: a stalled ring is declared LOCKED

**Seen.** The logic bench's ring_stall case (the ring stops beyond
|vctl| > 0.9 V; the band override holds band 18, four codes too slow for
800 MHz) never reached CAL_FAIL. States: BIAS, CLOSE, LOCKING (timed out at
400 cycles), CLOSE, LOCKING, LOCKED, then FREEZE, RESTART, CLOSE, LOCKING,
LOCKED over and over (model, test fit).

**Cause.** Two, seen in the run: (1) `wide` is decided only when up | dn
falls, and en low clears it. After the time-out's CLOSE the filter's C1 still
held vctl near 1.5 V (the 8-cycle tie moved only the output node), so the
ring stalled again after one pair of pulses; with fb stopped, up stays high,
no pulse ends, `wide` stays low, and LOCKING counts 32 cycles of "wide low":
LOCKED with the ring stopped. (2) In LOCKED, arm lets `stuck` fire; stuck
with the reference present is loss of lock: FREEZE, RESTART, CLOSE with the
filter held, and the same false LOCKED follows. LOCKED clears the one extra
search, so the time-out never comes again.

**Fix.** Not made here (the logic's and the PFD's): LOCKING should require
pulses (fb counted in the window, or `wide` also raised when up or dn stays
high past its threshold), and a loss of lock after a restart should count
toward the time-out. The case stays in the logic bench as a listed miss.

Fixed: in rtl/hipq_seq.sv and rtl/hipq_fbcount.sv (doc/logic.md, Lock): LOCKED needs fb live (a heartbeat flipping every 4th fb edge, watched from the ref domain; no move for 8 ref cycles is fb dead), fb dead in LOCKED is loss of lock and never sets lor; LOCKING cycles add up across restarts after a loss of lock, and only a lock held 400 cycles grants the extra search again. The logic bench at tt then gave failures = 0 with ring_stall passing (model, its own short tt fit).
