`timescale 1ps/1fs
// hipq_bias_m: real-number model of hipq_bias (vdda vss en ib_cp ib_cmfb ok).
// With supply and en, the core starts and ok rises bias_start_s later (the
// fitted time from en, or from the supply when en is already high); the two
// 10 uA references come on with it. en low or no supply: both references
// off and ok low at once.
module hipq_bias_m import hipq_fit_pkg::*; (
  input  real  vdda,
  input  real  vss,
  input  logic en,
  output real  ib_cp = 0,
  output real  ib_cmfb = 0,
  output logic ok = 0
);
  localparam real IREF = 10e-6;   // each reference, A (doc/pfd-bias.md: 9.7 to 10.2 uA)
  real vdd_fit = 1e9, t_s = 0;   // the fit's values, copied once
  initial begin wait (fit_loaded); t_s = bias_start_s * 1e12; vdd_fit = fit_vdd; end
  wire on = en && (vdda - vss > 0.5 * vdd_fit);
  integer s_gen = 0, s_due = 0;

  always @(on)
    if (on) begin s_gen = s_gen + 1; s_due <= #(t_s) s_gen; end
    else begin s_gen = s_gen + 1; ok = 0; ib_cp = 0; ib_cmfb = 0; end
  always @(s_due) if (s_due == s_gen && on) begin ib_cp = IREF; ib_cmfb = IREF; ok = 1; end
endmodule
