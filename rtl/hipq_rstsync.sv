// hipq_rstsync: reset for one clock domain, asserted at once (asynchronously)
// when arst_n falls and released on the second clk edge after arst_n rises, so
// that no flop of the domain sees its reset removed close to its clock edge.
// With no clock running the domain stays in reset, which is a known state.
`default_nettype none
module hipq_rstsync (
  input  wire  clk,
  input  wire  arst_n,   // asynchronous reset request, active low
  output logic rst_n     // the domain's reset: falls with arst_n, rises on clk
);
  logic meta;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      meta  <= 1'b0;
      rst_n <= 1'b0;
    end else begin
      meta  <= 1'b1;
      rst_n <= meta;
    end
endmodule
`default_nettype wire
