// reset_tb: the reset test of hipq_ctrl (bench logic, figure reset_unknowns).
//
// Resets the logic with por_n low for 5 ref cycles (falling at 1 ns), ref running at 50 MHz,
// fb running at 47 MHz or (with +define+FB_STOPPED) held low, every input at a
// legal level (ok, wide, stuck low; no register write). It then counts the
// output bits that are X or Z, reg_rdata at every address 0..7, at two
// instants: with por_n still low (after 4 ref cycles) and 3 ref cycles after
// its release. Prints one line
//   RESET_TEST fb=<running|stopped> checked=<bits> unknown=<K>
// and ends; benches/reset/run.py sums the runs and prints reset_unknowns.
// It runs unchanged on the RTL and on the synthesised netlist.
`timescale 1ns / 1ps
`default_nettype none
module reset_tb;
  logic       ref_clk = 1'b0, fb = 1'b0, por_n = 1'b1;
  logic       ok = 1'b0, wide = 1'b0, stuck = 1'b0;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'h00;
  wire        bias_en, en, arm, s, rstn, locked, lor, cal_fail;
  wire  [1:0] pre, p;
  wire  [2:0] trim;
  wire  [4:0] band;
  wire  [7:0] reg_rdata;

  hipq_ctrl dut (.*);   // every pin on the bench's signal of its name

  always #10.0 ref_clk = ~ref_clk;            // 50 MHz
`ifndef FB_STOPPED
  initial #3.3 forever #10.638 fb = ~fb;      // 47 MHz, unrelated to ref
`endif

  int checked = 0, unknown = 0;

  function automatic int unknown_bits(input logic [7:0] v, input int width);
    int k = 0;
    for (int i = 0; i < width; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) k++;
    return k;
  endfunction

  task automatic count(input string what, input logic [7:0] v, input int width);
    int k;
    k = unknown_bits(v, width);
    checked += width;
    unknown += k;
    if (k != 0) $display("unknown: %s = %b (low %0d bits)", what, v, width);
  endtask

  task automatic check_all(input string when);
    count({when, " bias_en"},  {7'b0, bias_en},  1);
    count({when, " en"},       {7'b0, en},       1);
    count({when, " arm"},      {7'b0, arm},      1);
    count({when, " pre"},      {6'b0, pre},      2);
    count({when, " trim"},     {5'b0, trim},     3);
    count({when, " band"},     {3'b0, band},     5);
    count({when, " p"},        {6'b0, p},        2);
    count({when, " s"},        {7'b0, s},        1);
    count({when, " rstn"},     {7'b0, rstn},     1);
    count({when, " locked"},   {7'b0, locked},   1);
    count({when, " lor"},      {7'b0, lor},      1);
    count({when, " cal_fail"}, {7'b0, cal_fail}, 1);
    for (int a = 0; a < 8; a++) begin
      reg_addr = 3'(a);
      #2;                                     // read path settles (unit delays)
      count($sformatf("%s reg_rdata[addr %0d]", when, a), reg_rdata, 8);
    end
    reg_addr = 3'd0;
  endtask

  // por_n falls at 1 ns, not at time 0: an event simulator applies an
  // asynchronous reset only on a change, and a reset held from time 0 would
  // never reach a domain with no clock (fb stopped). Every flop is X until then.
  initial begin
    #1 por_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    @(negedge ref_clk) check_all("in reset:");
    @(posedge ref_clk);
    #1 por_n = 1'b1;
    repeat (3) @(posedge ref_clk);
    @(negedge ref_clk) check_all("after reset:");
`ifdef FB_STOPPED
    $display("RESET_TEST fb=stopped checked=%0d unknown=%0d", checked, unknown);
`else
    $display("RESET_TEST fb=running checked=%0d unknown=%0d", checked, unknown);
`endif
    $finish;
  end

  initial begin
    #5000 $display("RESET_TEST timeout");
    $fatal(1, "reset_tb: time-out");
  end
endmodule
`default_nettype wire
