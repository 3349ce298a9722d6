// hipq_fbcount: the window counter, in the fb domain.
//
// The sequencer (ref domain) holds `gate` high for exactly W ref periods; this
// block counts the fb rising edges that see the synchronised gate high. Both
// ends of the window pass through the same two-flop synchroniser, so the
// window is W ref periods to within one fb period, and the count is
// W x f_fb / f_ref to within one.
//
// The count crosses back to the ref domain by a four-phase handshake:
//   ref: gate falls, req rises  ->  fb: once req is seen with the gate low,
//   ack rises (the count has stopped: it only moves while the gate is high)
//   ->  ref: sees ack, takes cnt, drops req  ->  fb: ack falls.
// cnt is held from the last counting edge until the gate rises again, and the
// ref domain reads it only after ack has passed its own synchroniser, so every
// bit is stable for at least two ref edges when it is taken. A count with no
// acknowledge (fb stopped or too slow) is read as 0 by the sequencer.
//
// The heartbeat: `beat` is the top bit of a free-running 3-bit counter, so it
// flips on every fourth fb edge (a square wave at f_fb / 8). The sequencer
// watches it through a synchroniser in the ref domain: with no move for 8 ref
// cycles fb is dead (a stalled ring), which the PFD cannot tell, since with
// fb stopped no pulse ends and `wide` is never decided. At f_fb / 8 the wave
// stays under half of f_ref up to f_fb = 4 f_ref (200 MHz, the fastest fb
// timed), so the ref-side sampling cannot alias it to a standstill; at the
// target (f_fb = f_ref) it moves every 4 ref cycles, and it reads live down to
// f_fb of about 0.57 f_ref. The counter runs whenever fb does, whatever the
// gate, and is held at 0 with the rest of the domain while the divider is held.
//
// Counter size: a window of 64 ref periods at the fastest fb this logic is
// timed for (200 MHz) is 256 counts; at the target (f_fb = f_ref) the count is
// W, at most 64. 11 bits saturating (2047) leave a factor of 8 over the timed
// fb before the count can only read "too fast", never wrap to "too slow".
`default_nettype none
module hipq_fbcount #(
  parameter int unsigned CW = 11
) (
  input  wire           fb,
  input  wire           rst_n,   // fb-domain reset (asynchronous assert)
  input  wire           gate,    // from the ref domain
  input  wire           req,     // from the ref domain
  output logic          ack,     // to the ref domain
  output logic [CW-1:0] cnt,     // to the ref domain, stable while ack is high
  output logic          beat     // to the ref domain: flips every 4th fb edge
);
  logic gate_s, gate_d, req_s;

  hipq_sync2 u_gate_sync (.clk(fb), .rst_n(rst_n), .d(gate), .q(gate_s));
  hipq_sync2 u_req_sync  (.clk(fb), .rst_n(rst_n), .d(req),  .q(req_s));

  logic [2:0] bcnt;         // heartbeat: beat is its top bit, a flop output
  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) bcnt <= 3'd0;
    else        bcnt <= bcnt + 3'd1;
  assign beat = bcnt[2];

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      gate_d <= 1'b0;
      cnt    <= '0;
      ack    <= 1'b0;
    end else begin
      gate_d <= gate_s;
      if (gate_s) begin
        if (!gate_d)       cnt <= CW'(1);        // first edge of a window
        else if (~&cnt)    cnt <= cnt + 1'b1;    // saturate at all ones
      end
      ack <= req_s & ~gate_s;  // never while the window is still counting
    end
endmodule
`default_nettype wire
