// hipq_refwatch: the loss-of-reference watch.
//
// A ref-clocked toggle that flips on every second ref edge (a 12.5 MHz square
// wave from 50 MHz) crosses into the fb domain through a two-flop
// synchroniser; the watch flags loss (lor) once it has seen no change for 8 fb
// cycles. It runs on fb, not on ref, so it sees the reference stop; the
// divider keeps running in FREEZE, so the watch keeps its clock.
//
// Why every second edge: a toggle on every ref edge is a 25 MHz square wave,
// and an fb near 25 MHz (reachable during the band search at the slow corner)
// samples it at the same phase each cycle and sees no change: a false loss.
// At 12.5 MHz a change comes every 40 ns, so with fb from 20 MHz (a change
// every 1 to 2 fb cycles) to 170 MHz (every 6 to 7 cycles) a healthy reference
// never leaves 8 fb cycles without a change. Above 200 MHz of fb the 8-cycle
// limit would be shorter than the toggle's half period; fb stays below that.
`default_nettype none
module hipq_refwatch (
  input  wire  ref_clk,
  input  wire  ref_rst_n,  // ref-domain reset
  input  wire  fb,
  input  wire  fb_rst_n,   // fb-domain reset (asynchronous assert)
  output logic lor         // fb domain: no ref change for 8 fb cycles
);
  // ref domain: divide by two, then toggle
  logic half, tog;
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      half <= 1'b0;
      tog  <= 1'b0;
    end else begin
      half <= ~half;
      if (half) tog <= ~tog;
    end

  // fb domain: count fb cycles since the last change of the synchronised toggle
  logic       tog_s, tog_d;
  logic [3:0] quiet;       // 0..8, saturates at 8
  logic [3:0] quiet_n;

  hipq_sync2 u_tog_sync (.clk(fb), .rst_n(fb_rst_n), .d(tog), .q(tog_s));

  always_comb
    if (tog_s != tog_d)      quiet_n = 4'd0;
    else if (quiet != 4'd8)  quiet_n = quiet + 4'd1;
    else                     quiet_n = quiet;

  always_ff @(posedge fb or negedge fb_rst_n)
    if (!fb_rst_n) begin
      tog_d <= 1'b0;
      quiet <= 4'd0;
      lor   <= 1'b0;
    end else begin
      tog_d <= tog_s;
      quiet <= quiet_n;
      lor   <= (quiet_n == 4'd8);   // a flop: glitch-free, it gates en at once
    end
endmodule
`default_nettype wire
