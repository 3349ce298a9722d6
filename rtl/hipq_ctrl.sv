// hipq_ctrl: the control logic of HIPQ (HIPQ architecture, Logic).
//
// Two clock domains:
//   ref_clk (50 MHz)  sequencer, registers, input synchronisers, freeze hold;
//   fb (divided ring, timed at 200 MHz)  window counter, reference watch.
// Crossings (each through hipq_sync2, two flops):
//   ref -> fb   count gate and request (levels, held for many fb cycles);
//               the watch's toggle (every second ref edge).
//   fb -> ref   the counter's acknowledge (the count itself is held stable
//               while ack is high, and read only once ack is synchronised);
//               lor, for the sequencer and STATUS; fb's heartbeat (a flop
//               that flips every fourth fb edge), which the sequencer watches
//               for a dead fb.
//   async -> ref  ok, wide, stuck, and the freeze hold.
// stuck and lor also act without any clock: a gate after the registers takes
// en and arm low at once (hipq_freeze).
// Resets: por_n asserts both domains' resets at once; each is released by its
// own synchroniser. The fb domain is also held in reset while the divider is
// held (rstn low), when fb does not run, so that the watch and the counter
// start from a known state each time the divider is released.
`default_nettype none
module hipq_ctrl (
  input  wire        ref_clk,
  input  wire        fb,
  input  wire        por_n,
  input  wire        ok,
  input  wire        wide,
  input  wire        stuck,
  output logic       bias_en,
  output logic       en,
  output logic       arm,
  output logic [1:0] pre,
  output logic [2:0] trim,
  output logic [4:0] band,
  output logic [1:0] p,
  output logic       s,
  output logic       rstn,
  input  wire        reg_we,
  input  wire  [2:0] reg_addr,
  input  wire  [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       locked,
  output logic       lor,
  output logic       cal_fail
);
  localparam int unsigned CW = 11;

  // ---- resets -------------------------------------------------------------------
  logic ref_rst_n, fb_rst_n, fb_arst_n;

  hipq_rstsync u_ref_rst (.clk(ref_clk), .arst_n(por_n),     .rst_n(ref_rst_n));
  assign fb_arst_n = por_n & rstn;
  hipq_rstsync u_fb_rst  (.clk(fb),      .arst_n(fb_arst_n), .rst_n(fb_rst_n));

  // ---- fb domain ----------------------------------------------------------------
  logic          cnt_gate, cnt_req, cnt_ack;
  logic [CW-1:0] cnt_val;
  logic          lor_fb, beat;

  hipq_fbcount #(.CW(CW)) u_count (
    .fb(fb), .rst_n(fb_rst_n), .gate(cnt_gate), .req(cnt_req),
    .ack(cnt_ack), .cnt(cnt_val), .beat(beat));

  hipq_refwatch u_watch (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb(fb), .fb_rst_n(fb_rst_n),
    .lor(lor_fb));

  // ---- into the ref domain ------------------------------------------------------------
  logic ok_s, wide_s, stuck_s, lor_s, hold, hold_s, ack_s, beat_s;

  hipq_sync2 u_ok_sync    (.clk(ref_clk), .rst_n(ref_rst_n), .d(ok),      .q(ok_s));
  hipq_sync2 u_wide_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(wide),    .q(wide_s));
  hipq_sync2 u_stuck_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(stuck),   .q(stuck_s));
  hipq_sync2 u_lor_sync   (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor_fb),  .q(lor_s));
  hipq_sync2 u_hold_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(hold),    .q(hold_s));
  hipq_sync2 u_ack_sync   (.clk(ref_clk), .rst_n(ref_rst_n), .d(cnt_ack), .q(ack_s));
  hipq_sync2 u_beat_sync  (.clk(ref_clk), .rst_n(ref_rst_n), .d(beat),    .q(beat_s));

  // ---- registers and sequencer --------------------------------------------------------
  logic [4:0] ndiv, ovr_code;
  logic       ovr, apply;
  logic [3:0] state;
  logic       en_q, arm_q, hold_clr;

  hipq_regs u_regs (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
    .state(state), .locked(locked), .lor(lor_s), .cal_fail(cal_fail), .band(band),
    .ndiv(ndiv), .ovr(ovr), .ovr_code(ovr_code), .trim(trim), .apply(apply));

  hipq_seq #(.CW(CW)) u_seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .ok_s(ok_s), .wide_s(wide_s), .stuck_s(stuck_s), .lor_s(lor_s), .hold_s(hold_s),
    .ndiv(ndiv), .ovr(ovr), .ovr_code(ovr_code), .apply(apply),
    .cnt_gate(cnt_gate), .cnt_req(cnt_req), .ack_s(ack_s), .cnt_val(cnt_val),
    .beat_s(beat_s),
    .bias_en(bias_en), .en_q(en_q), .arm_q(arm_q), .rstn(rstn), .pre(pre),
    .band(band), .p(p), .s(s), .state(state), .locked(locked),
    .cal_fail(cal_fail), .hold_clr(hold_clr));

  // ---- the asynchronous freeze ------------------------------------------------------
  hipq_freeze u_freeze (
    .clk(ref_clk), .rst_n(ref_rst_n), .stuck(stuck), .lor(lor_fb), .clr(hold_clr),
    .en_q(en_q), .arm_q(arm_q), .en(en), .arm(arm), .hold(hold));

  assign lor = lor_fb;
endmodule
`default_nettype wire
