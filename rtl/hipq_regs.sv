// hipq_regs: the register block of hipq_ctrl, synchronous to ref_clk.
//
//   addr 0 NDIV    [4:0] N, reset 16. A write of 10..16 is taken; any other
//                  byte (N = 17 among them) is refused, NDIV unchanged, n_err
//                  set. Shadowed: the sequencer applies it (APPLY).
//   addr 1 BANDOVR [5] ovr, [4:0] code, reset 0. Shadowed as NDIV.
//   addr 2 TRIM    [2:0], reset 2 (28.6 uA a side). Applied at once.
//   addr 3 STATUS  [3:0] state, [4] locked, [5] lor, [6] cal_fail, [7] n_err.
//                  Read only; a write with bit 7 set clears n_err.
//   addr 4 BAND    [4:0] band code in use. Read only.
//   addr 5..7      read 0.
// Every accepted write of NDIV or BANDOVR gives one `apply` pulse, also when
// the value is unchanged: a write is a command to recalibrate.
`default_nettype none
module hipq_regs (
  input  wire        clk,
  input  wire        rst_n,
  input  wire        we,
  input  wire  [2:0] addr,
  input  wire  [7:0] wdata,
  output logic [7:0] rdata,
  // status in
  input  wire  [3:0] state,
  input  wire        locked,
  input  wire        lor,
  input  wire        cal_fail,
  input  wire  [4:0] band,
  // settings out
  output logic [4:0] ndiv,
  output logic       ovr,
  output logic [4:0] ovr_code,
  output logic [2:0] trim,
  output logic       apply      // one ref cycle after an accepted NDIV/BANDOVR write
);
  logic n_err;   // a refused NDIV write; STATUS[7]
  localparam logic [2:0] A_NDIV = 3'd0, A_BANDOVR = 3'd1, A_TRIM = 3'd2,
                         A_STATUS = 3'd3, A_BAND = 3'd4;

  logic n_ok;
  assign n_ok = (wdata >= 8'd10) && (wdata <= 8'd16);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ndiv     <= 5'd16;
      ovr      <= 1'b0;
      ovr_code <= 5'd0;
      trim     <= 3'd2;
      apply    <= 1'b0;
      n_err    <= 1'b0;
    end else begin
      apply <= 1'b0;
      if (we) begin
        case (addr)
          A_NDIV:
            if (n_ok) begin
              ndiv  <= wdata[4:0];
              apply <= 1'b1;
            end else begin
              n_err <= 1'b1;
            end
          A_BANDOVR: begin
            ovr      <= wdata[5];
            ovr_code <= wdata[4:0];
            apply    <= 1'b1;
          end
          A_TRIM:   trim <= wdata[2:0];
          A_STATUS: if (wdata[7]) n_err <= 1'b0;
          default: ;
        endcase
      end
    end

  always_comb
    case (addr)
      A_NDIV:    rdata = {3'b000, ndiv};
      A_BANDOVR: rdata = {2'b00, ovr, ovr_code};
      A_TRIM:    rdata = {5'b00000, trim};
      A_STATUS:  rdata = {n_err, cal_fail, lor, locked, state};
      A_BAND:    rdata = {3'b000, band};
      default:   rdata = 8'h00;
    endcase
endmodule
`default_nettype wire
