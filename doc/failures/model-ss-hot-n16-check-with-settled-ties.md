# Model bench: N = 16 ends in CAL_FAIL at ss_hot once the ties settle

**Seen.** With the ties onto C1 and the model's ties fitted to them, the
model bench at ss_hot (schematic blocks, run of 2026-12-21) read cold start
999 us: N = 16 ends in CAL_FAIL on band 31, and so does every relock run at
N = 16 (each starts with the same cold start) and the corner case's cold
start and band-31 top target (logic_failures 19). N = 10 to 15 lock in 14.6
to 15.5 us. The model's ties and the transistors' give the same counts over
the check's window (tie_count_err 0.0000).

**Cause.** Band 31 is the only code N = 16 can use at ss_hot, and at the
+0.757 V tie it runs about 821.8 MHz: 65.74 counts of fb in the 64-cycle
window against the check's 66 (CHK_HI). Whether a window reads 65 or 66
depends on fb's phase, which the ties' dynamics move; the run before this
revision happened to read 66 and locked in 19.1 us (HIPQ design review,
T1: "a coin toss"). Even at +0.8 V band 31 gives 824.7 MHz, 65.98 counts.

**Fix.** None in the pump: a tie beyond +0.8 V leaves the control window
that the bands are measured over. The review's fix is in the logic (an end
code whose two counts bracket W closes, and LOCKING's time-out judges it)
and in the ring (its top band at least 6 % above 800 MHz at the tie level
at ss_hot). The case stays in the model bench as a listed miss until then.
