// hipq_sync2: two-flop synchroniser into the clock domain of clk.
// Every flop resets asynchronously (rst_n low) to RST_VAL, so the synchronised
// copy is known from the first instant of reset, clock running or not.
`default_nettype none
module hipq_sync2 #(
  parameter bit RST_VAL = 1'b0
) (
  input  wire  clk,
  input  wire  rst_n,
  input  wire  d,      // asynchronous to clk
  output logic q       // d, two clk edges later
);
  logic meta;  // first stage: may go metastable, resolves within a period

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= RST_VAL;
      q    <= RST_VAL;
    end else begin
      meta <= d;
      q    <= meta;
    end
endmodule
`default_nettype wire
