// seq_cmp: runs the synthesised netlist (renamed hipq_ctrl_gl) beside the RTL
// inside seq_tb, on the same inputs, and compares every output, reg_rdata at
// the address the bench sets, at each falling ref edge once por_n is high.
// A second top-level module: compile it with seq_tb, the RTL, the netlist and
// the kit's cell models, with zero cell delays (-DFUNCTIONAL), where the two
// must agree cycle for cycle. Prints `SEQ_COMPARE compared=<n> mismatches=<k>`
// at the end of the run.
`timescale 1ns / 1ps
`default_nettype none
module seq_cmp;
  wire        bias_en, en, arm, s, rstn, locked, lor, cal_fail;
  wire  [1:0] pre, p;
  wire  [2:0] trim;
  wire  [4:0] band;
  wire  [7:0] reg_rdata;

  hipq_ctrl_gl gl (
    .ref_clk(seq_tb.ref_clk), .fb(seq_tb.fb), .por_n(seq_tb.por_n), .ok(seq_tb.ok),
    .wide(seq_tb.wide), .stuck(seq_tb.stuck),
    .bias_en(bias_en), .en(en), .arm(arm), .pre(pre), .trim(trim), .band(band),
    .p(p), .s(s), .rstn(rstn), .reg_we(seq_tb.reg_we), .reg_addr(seq_tb.reg_addr),
    .reg_wdata(seq_tb.reg_wdata), .reg_rdata(reg_rdata), .locked(locked), .lor(lor),
    .cal_fail(cal_fail));

  int compared = 0, mismatches = 0;
  always @(negedge seq_tb.ref_clk) if (seq_tb.por_n === 1'b1) begin
    compared++;
    if ({bias_en, en, arm, s, rstn, locked, lor, cal_fail, pre, p, trim, band, reg_rdata} !==
        {seq_tb.bias_en, seq_tb.en, seq_tb.arm, seq_tb.s, seq_tb.rstn, seq_tb.locked,
         seq_tb.lor, seq_tb.cal_fail, seq_tb.pre, seq_tb.p, seq_tb.trim, seq_tb.band,
         seq_tb.reg_rdata}) begin
      mismatches++;
      if (mismatches <= 10)
        $display("MISMATCH at %0.1f ns: netlist en %b rstn %b pre %b band %0d rdata %h, RTL en %b rstn %b pre %b band %0d rdata %h",
                 $realtime, en, rstn, pre, band, reg_rdata,
                 seq_tb.en, seq_tb.rstn, seq_tb.pre, seq_tb.band, seq_tb.reg_rdata);
    end
  end
  final $display("SEQ_COMPARE compared=%0d mismatches=%0d", compared, mismatches);
endmodule
`default_nettype wire
