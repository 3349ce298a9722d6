# logic: a shadowed write took en low two cycles late

**Seen.** The sequence bench (rtl/tb/seq_tb.sv) failed "N write: en and
divider held one cycle after the write": en and rstn fell on the second ref
edge after the write edge, so for one more cycle the pump ran with the old N
already in NDIV.

**Cause.** The register block gives a one-cycle `apply` pulse after the write
edge; the sequencer first copied it into its pending flag and only acted on
the flag, a cycle later.

**Fix.** The sequencer acts on the pulse or the pending flag
(`apply_pend || apply`), so APPLY (en and rstn low) comes on the first edge
after the write; the pending flag keeps a write made during RESET or BIAS,
whose values are taken when BIAS ends. The bench checks the timing after
every shadowed write.
