// hipq_freeze: the asynchronous freeze of the pump and the stuck detector.
//
// stuck (from the PFD, with arm high) or lor (the reference watch, fb domain)
// set `hold` asynchronously, and hold takes en and arm low through a gate
// after their registers: no ref edge is needed, and the reference may be
// gone. en falls one set-to-output delay of the hold flop after the event.
// The gate reads hold alone, not stuck: stuck falls as soon as en has cleared
// the PFD, so a gate on stuck would let en rise again before the hold is set
// (doc/failures/logic-freeze-en-glitch.md); gated by hold, en cannot fall
// before the hold is set, so stuck lasts until the set has taken. The hold
// stays set until the sequencer clears it in FREEZE on a ref edge; its D
// input keeps it set whatever the timing of the set's release.
`default_nettype none
module hipq_freeze (
  input  wire  clk,      // ref_clk
  input  wire  rst_n,    // ref-domain reset
  input  wire  stuck,    // PFD, asynchronous
  input  wire  lor,      // watch, fb-domain flop
  input  wire  clr,      // sequencer: clear the hold (FREEZE, reference back)
  input  wire  en_q,     // sequencer's registered enable
  input  wire  arm_q,    // sequencer's registered arm
  output logic en,       // to PFD and pump
  output logic arm,      // to PFD
  output logic hold      // to the sequencer (through a synchroniser)
);
  logic frz, aload;
  assign frz = stuck | lor;

  // One asynchronous load carries both the reset and the set: while reset
  // (rst_n low) it loads 0, else while frz is high it loads 1. It maps to a
  // flop with asynchronous set and reset (sky130_fd_sc_hd__dfbbp).
  assign aload = ~rst_n | frz;

  // rst_n is the loaded value as well as part of the load: intended.
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk or posedge aload)
    if (aload)     hold <= rst_n;
    else if (clr)  hold <= 1'b0;
  /* verilator lint_on SYNCASYNCNET */

  assign en  = en_q  & ~hold;
  assign arm = arm_q & ~hold;
endmodule
`default_nettype wire
