`timescale 1ps/1fs
// hipq_cp_m: real-number model of hipq_cp
//   (vdda vss up upb dn dnb en pre[1:0] trim[2:0] ib_cp ib_cmfb vcp vcn).
// The pump drives each side's filter with a current and reads the filter's
// voltages back: i_p flows into vcp, i_n into vcn. A side's current is I a
// side, with vctl = vcp - vcn moving by 2 I Z:
//   up only     i_p = +I_up(trim)        i_n = -I_up(trim)
//   dn only     i_p = -I_dn(trim)        i_n = +I_dn(trim)
//   both        i_p = I_up - I_dn        (the up/dn mismatch; the reset overlap's net charge)
//   idle, en    i_p = leak(vctl)         the fitted leak (+ raises vctl)
//   en low      i_p = hold_leak          every switch open (hold)
//   no bias     nothing: the pump needs ib_cp and ib_cmfb
// A side's source or sink stops within 0.15 V of its rail (no headroom).
// pre != 00 ties the filter through the preset ladder (powered by vdda
// alone): 01 vctl = 0, 10 vctl = +pre_v, 11 vctl = -pre_v, about vdda/2.
// The ties hold the outputs and C1's nodes; hipq_lf_m solves them with the
// fitted resistances (pre_r_ohm, pre_rz_ohm, pre_rl_ohm), or with the single
// time constant pre_tau_s where the fit gives none.
module hipq_cp_m import hipq_fit_pkg::*; (
  input  real        vdda,
  input  real        vss,
  input  logic       up,
  input  logic       upb,
  input  logic       dn,
  input  logic       dnb,
  input  logic       en,
  input  logic [1:0] pre,
  input  logic [2:0] trim,
  input  real        ib_cp,
  input  real        ib_cmfb,
  input  real        vcp,        // the filter's voltages, read back
  input  real        vcn,
  output real        i_p = 0,    // current into vcp (A)
  output real        i_n = 0,    // current into vcn (A)
  output logic       tie = 0,    // the preset ladder holds the outputs
  output real        tie_p = 0,  // its targets
  output real        tie_n = 0
);
  localparam real HEAD = 0.15;   // a side's current source stops this near its rail
  localparam real HYST = 0.01;   // and starts again this far back
  bit   cut_ph = 0, cut_pl = 0, cut_nh = 0, cut_nl = 0;
  real  vdd_fit = 1e9, pre_vf = 0, hold_i = 0;
  real  iu[0:7], id[0:7];             // pump current a side per trim, up and dn
  real  lv[0:NL-1], li[0:NL-1];       // leak table
  int   nl = 0;
  // the fit's values, copied once (a package variable read costs a VPI call in Icarus)
  initial begin : take_fit
    int k;
    wait (fit_loaded);
    for (k = 0; k < 8; k++) begin iu[k] = icp_at(k, 1); id[k] = icp_at(k, 0); end
    nl = n_leak;
    for (k = 0; k < NL; k++) begin lv[k] = leak_v[k]; li[k] = leak_i[k]; end
    pre_vf = pre_v; hold_i = hold_leak_i;
    vdd_fit = fit_vdd;
  end
  // leak a side at vctl v: linear between the points, held beyond
  function real leak(input real v);
    int k;
    if (nl == 1 || v <= lv[0]) return li[0];
    if (v >= lv[nl-1]) return li[nl-1];
    k = 0;
    while (v > lv[k+1]) k++;
    return li[k] + (v - lv[k]) * (li[k+1] - li[k]) / (lv[k+1] - lv[k]);
  endfunction
  wire  supplied = (vdda - vss) > 0.5 * vdd_fit;
  wire  biased   = supplied && ib_cp > 5e-6 && ib_cmfb > 5e-6;
  real  v_leak = 1e9;            // vctl at which the leak was last looked up
  real  i_leak = 0;

  // up and dn reach the switches only together with their complements (the
  // NAND/NOR drive): a pulse counts while up = ~upb
  wire up_on = en && up && !upb;
  wire dn_on = en && dn && !dnb;

  task drive;
    real vctl, i, ip, in_;
    vctl = vcp - vcn;
    if (!biased) i = 0;
    else if (!en) i = hold_i;
    else begin
      if (vctl > v_leak + 1e-3 || vctl < v_leak - 1e-3) begin
        v_leak = vctl; i_leak = leak(vctl);
      end
      i = i_leak;
      if (up_on) i = i + iu[trim];
      if (dn_on) i = i - id[trim];
    end
    ip = i; in_ = -i;
    // headroom: a source stops near vdda, a sink near vss; each cut holds
    // until its side is back by HYST (so the filter's published steps cannot
    // make it chatter within one time step)
    if (vcp > vdda - HEAD) cut_ph = 1; else if (vcp < vdda - HEAD - HYST) cut_ph = 0;
    if (vcp < vss + HEAD)  cut_pl = 1; else if (vcp > vss + HEAD + HYST)  cut_pl = 0;
    if (vcn > vdda - HEAD) cut_nh = 1; else if (vcn < vdda - HEAD - HYST) cut_nh = 0;
    if (vcn < vss + HEAD)  cut_nl = 1; else if (vcn > vss + HEAD + HYST)  cut_nl = 0;
    if (ip > 0 && cut_ph)  ip = 0;
    if (ip < 0 && cut_pl)  ip = 0;
    if (in_ > 0 && cut_nh) in_ = 0;
    if (in_ < 0 && cut_nl) in_ = 0;
    if (ip != i_p) i_p = ip;
    if (in_ != i_n) i_n = in_;
  endtask

  task ladder;
    real mid, half;
    mid  = 0.5 * (vdda + vss);
    half = 0.5 * pre_vf * (vdda - vss) / vdd_fit;   // the ladder follows vdda
    tie = supplied && (pre != 2'b00);
    case (pre)
      2'b10:   begin tie_p = mid + half; tie_n = mid - half; end
      2'b11:   begin tie_p = mid - half; tie_n = mid + half; end
      default: begin tie_p = mid;        tie_n = mid;        end
    endcase
  endtask

  // #0: inputs that change together in one time step give one update
  always @(up_on or dn_on or en or trim or biased or vcp or vcn) begin #0; drive; end
  always @(pre or supplied or vdda) ladder;
endmodule
