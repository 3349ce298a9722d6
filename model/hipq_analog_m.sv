`timescale 1ps/1fs
// hipq_analog_m: the analog top in the model, tied as cells/hipq_analog.spice
// ties the cells; the logic's pins are its ports (ref is ref_clk here, since
// ref is a SystemVerilog keyword). Each real pin of the cells that carries a
// node shared by two blocks (vcp, vcn) becomes a current from the pump and a
// voltage back from the filter. hipq_qbuf is not modelled: the four phases
// pass straight to ck0..ck270 and cdiv is ck0 (the buffer's delay sits inside
// the divider's fitted clock-to-fb delay, measured from the ring's phase).
module hipq_analog_m (
  input  real        vdd_bias, vdd_cp, vdd_ring, vdd_qbuf, vdd_pfd, vdd_div, vss,
  input  logic       ref_clk,
  input  logic       bias_en,
  input  logic       en,
  input  logic       arm,
  input  logic [1:0] pre,
  input  logic [2:0] trim,
  input  logic [4:0] band,
  input  logic [1:0] p,
  input  logic       s,
  input  logic       rstn,
  output logic       ok,
  output logic       wide,
  output logic       stuck,
  output logic       fb,
  output logic       ck0, ck90, ck180, ck270
);
  real  ib_cp, ib_cmfb;            // bias -> pump
  real  i_p, i_n, tie_p, tie_n;    // pump -> filter
  logic tie;
  real  vcp, vcn, vctl;            // filter -> pump, ring
  logic up, upb, dn, dnb;          // PFD -> pump
  logic ip, in, qp, qn;            // ring -> qbuf
  logic cdiv;

  hipq_bias_m bias (.vdda(vdd_bias), .vss(vss), .en(bias_en), .ib_cp(ib_cp), .ib_cmfb(ib_cmfb), .ok(ok));
  hipq_pfd_m  pfd  (.vddd(vdd_pfd), .vss(vss), .ref_clk(ref_clk), .fb(fb), .en(en), .arm(arm),
                    .up(up), .upb(upb), .dn(dn), .dnb(dnb), .wide(wide), .stuck(stuck));
  hipq_cp_m   cp   (.vdda(vdd_cp), .vss(vss), .up(up), .upb(upb), .dn(dn), .dnb(dnb), .en(en),
                    .pre(pre), .trim(trim), .ib_cp(ib_cp), .ib_cmfb(ib_cmfb), .vcp(vcp), .vcn(vcn),
                    .i_p(i_p), .i_n(i_n), .tie(tie), .tie_p(tie_p), .tie_n(tie_n));
  hipq_lf_m   lf   (.i_p(i_p), .i_n(i_n), .tie(tie), .tie_p(tie_p), .tie_n(tie_n),
                    .vcp(vcp), .vcn(vcn), .vctl(vctl));
  hipq_ring_m ring (.vdda(vdd_ring), .vss(vss), .vcp(vcp), .vcn(vcn), .band(band),
                    .ip(ip), .in(in), .qp(qp), .qn(qn));
  // hipq_qbuf, not modelled: phases straight through
  assign ck0 = ip; assign ck90 = qp; assign ck180 = in; assign ck270 = qn;
  assign cdiv = ip;
  hipq_div_m  div  (.vddd(vdd_div), .vss(vss), .clk(cdiv), .p(p), .s(s), .rstn(rstn), .fb(fb));
endmodule
