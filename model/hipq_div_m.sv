`timescale 1ps/1fs
// hipq_div_m: real-number model of hipq_div (vddd vss clk p[1:0] s rstn fb).
//   N = 2P + S,  P = p + 5 (5..8),  S = s
// Counts rising clk edges. P and S are taken at the first edge of each count
// (the end of the one before), so a change mid-count acts at the next count.
// fb rises on the N-th edge of a count and falls on the next edge, each
// div_delay_s after its clock edge. rstn low holds the count at its start
// and fb low; the first edge after its release starts a count, so fb rises
// on clock edge N after the release, as every later fb edge follows the one
// before by N. (The transistor divider needs about 175 ps of rstn setup
// before a clock edge at tt; the model takes the release at any time.)
module hipq_div_m import hipq_fit_pkg::*; (
  input  real        vddd,
  input  real        vss,
  input  logic       clk,
  input  logic [1:0] p,
  input  logic       s,
  input  logic       rstn,
  output logic       fb = 0
);
  real    vdd_fit = 1e9, t_d = 0;   // the fit's values, copied once
  initial begin wait (fit_loaded); t_d = div_delay_s * 1e12; vdd_fit = fit_vdd; end
  wire    run = rstn && (vddd - vss > 0.5 * vdd_fit);
  integer pos = 0;      // edges of the present count
  integer n_cur = 16;   // its ratio
  integer f_gen = 0, f_due = 0;
  logic   f_next = 0;

  always @(negedge run) begin pos = 0; f_gen = f_gen + 1; fb = 0; end

  always @(posedge clk) if (run) begin
    if (pos == 0) n_cur = 2 * (p + 5) + s;      // load at the start of a count
    pos = pos + 1;
    if (pos == n_cur) begin f_next = 1; pos = 0; end
    else f_next = 0;
    f_gen = f_gen + 1;
    f_due <= #(t_d) f_gen;
  end
  always @(f_due) if (f_due == f_gen && run) fb = f_next;
endmodule
