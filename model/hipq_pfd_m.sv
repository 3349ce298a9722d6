`timescale 1ps/1fs
// hipq_pfd_m: real-number model of hipq_pfd (vddd vss ref fb en arm up upb dn dnb wide stuck).
//   Tri-state PFD: a rising ref sets up, a rising fb sets dn; once both are high
//   they clear together after the fitted reset pulse t_rst (both high for t_rst).
//   wide : decided each time p = up | dn falls: the XOR of up and dn in that
//          pulse lasted longer than t_wide.
//   stuck: with arm high, p lasted longer than t_stuck; it holds the reset
//          (up = dn = 0) until en falls.
//   en low: up, dn low, state, wide and stuck cleared.
// `ref` is a SystemVerilog keyword: the port is ref_clk.
module hipq_pfd_m import hipq_fit_pkg::*; (
  input  real  vddd,
  input  real  vss,
  input  logic ref_clk,
  input  logic fb,
  input  logic en,
  input  logic arm,
  output logic up = 0,
  output logic upb,
  output logic dn = 0,
  output logic dnb,
  output logic wide = 0,
  output logic stuck = 0
);
  real  vdd_fit = 1e9, t_rst, t_wide, t_stuck;   // the fit's values, copied once
  initial begin wait (fit_loaded); t_rst = pfd_reset_s * 1e12; t_wide = pfd_wide_s;
                t_stuck = pfd_stuck_s * 1e12; vdd_fit = fit_vdd; end
  wire  live = en && (vddd - vss > 0.5 * vdd_fit);
  assign upb = ~up;
  assign dnb = ~dn;

  integer rst_gen = 0, rst_due = 0;   // reset scheduled t_rst after both high
  integer thr_gen = 0, thr_due = 0;   // p held past t_stuck
  logic   thr = 0;                    // p has lasted t_stuck
  realtime t_xor_rise;                // XOR of up and dn: when it last rose
  real    xor_len = 0;                // its length within the present p pulse

  // the XOR of up and dn, timed over one p pulse
  wire x = up ^ dn;
  always @(posedge x) t_xor_rise = $realtime;
  always @(negedge x) xor_len = xor_len + ($realtime - t_xor_rise) * 1e-12;

  always @(posedge ref_clk) if (live && !stuck) up = 1;
  always @(posedge fb)      if (live && !stuck) dn = 1;

  // both high: clear after the reset pulse
  always @(posedge up or posedge dn)
    if (up && dn) begin rst_gen = rst_gen + 1; rst_due <= #(t_rst) rst_gen; end
  always @(rst_due) if (rst_due == rst_gen && up && dn) begin up = 0; dn = 0; end

  // p = up | dn: wide decided as it falls; stuck's timer runs while it is high
  wire p = up | dn;
  always @(posedge p) begin
    xor_len = 0;
    thr_gen = thr_gen + 1; thr_due <= #(t_stuck) thr_gen;
  end
  always @(negedge p) begin
    thr_gen = thr_gen + 1; thr = 0;
    if (x == 0 && live) wide = (xor_len > t_wide);
  end
  always @(thr_due) if (thr_due == thr_gen && p) thr = 1;

  // stuck latch: thr with arm sets it, only en low clears it; it holds the reset
  always @(thr or arm) if (thr && arm && live) stuck = 1;
  always @(posedge stuck) begin up = 0; dn = 0; end

  always @(live) if (!live) begin
    rst_gen = rst_gen + 1; thr_gen = thr_gen + 1; thr = 0;
    up = 0; dn = 0; wide = 0; stuck = 0; xor_len = 0;
  end
endmodule
