// hipq_seq: the start-up and lock sequencer of hipq_ctrl, on ref_clk (50 MHz).
//
//   RESET -> BIAS      bias_en; wait for ok, at most T_BIAS ref cycles; no ok
//                      by then is CAL_FAIL (no current, nothing to calibrate).
//   SEARCH             five binary steps from code 16, pre = 01 (vctl = 0):
//                      settle (T_PRESET before the first step, which starts
//                      from wherever the filter was; T_SETTLE before the
//                      others, where pre stays 01), count fb over W ref cycles (W_STEP for
//                      bits 4..1, W_LAST for bit 0), keep the bit if the count
//                      is below W. Band codes rise with frequency and at the
//                      target f_fb = f_ref, so a count below W is a band too
//                      slow: the bit stays set and the search goes up.
//   CHECK              count the chosen code at pre = 11 (-0.8 V) and 10
//                      (+0.8 V), W_LAST each, each after T_PRESET cycles for
//                      the filter's C1 to follow the tie; pass if lo <= CHK_LO and
//                      hi >= CHK_HI (W_LAST within 2 % on each side); else one
//                      code toward the target (up if lo + hi < 2 W) and check
//                      once more; else CAL_FAIL. At the bank's ends, where
//                      that move would run past code 0 or 31, the code closes
//                      if its counts bracket W (lo <= W_LAST <= hi: the
//                      target lies in its reach, with less than 2 % to
//                      spare), from the search or after the move alike;
//                      LOCKING's time-out judges it. An end code whose counts
//                      do not bracket W is CAL_FAIL.
//   CLOSE              rstn low (divider held) with vctl tied to 0 for
//                      T_SETTLE, or for 2 cycles with the filter held after a
//                      RESTART; then on one ref edge rstn and en rise, pre off.
//   LOCKING -> LOCKED  wide low and fb live for N_LOW ref cycles in a row;
//                      then arm. fb live: its heartbeat (hipq_fbcount) moved
//                      within T_DEAD ref cycles; with fb stopped no PFD pulse
//                      ends and wide is never raised, so wide low alone is no
//                      lock. T_LOCK ref cycles in LOCKING without lock: SEARCH
//                      once more (CLOSE under the override), then CAL_FAIL.
//                      The LOCKING cycles add up across restarts after a loss
//                      of lock; they start from 0 after a search or an
//                      override's close, after a reference loss (FREEZE with
//                      lor), and once a lock has held T_PROVEN cycles, which
//                      also grants the one extra search again.
//   LOCKED             wide high in 4 of the last 8 cycles, or fb dead, is
//                      loss of lock: RESTART, then CLOSE (a wrong band then
//                      times out in LOCKING and leads back to a search).
//   FREEZE             entered when the freeze hold is seen (stuck or the
//                      reference watch; en and arm fell at once, in
//                      hipq_freeze). Band and filter held, divider running.
//                      Once lor and stuck are low the hold is cleared; four
//                      ref edges in a row with both low, then RESTART if the
//                      loop had closed, else SEARCH (CLOSE under the
//                      override). A stuck with the reference present takes
//                      the same path at once: loss of lock.
//   RESTART            rstn low two cycles, then CLOSE.
//   APPLY              an accepted NDIV or BANDOVR write: en low, divider held
//                      (P and S load while it is held), then SEARCH, or CLOSE
//                      under the override. Also the way out of CAL_FAIL.
//
// Every output is a flop. The state codes are those of STATUS[3:0].
`default_nettype none
module hipq_seq #(
  parameter int unsigned W_STEP   = 32,   // search window, bits 4..1 (ref cycles)
  parameter int unsigned W_LAST   = 64,   // search window, bit 0, and each check window
  parameter int unsigned T_SETTLE = 8,    // search steps 2..5, pre stays 01: 8 x 20 ns for the tie's fast part
  parameter int unsigned T_PRESET = 32,   // after a change of pre, and before the first search step:
                                          // 0.64 us for C1 to follow through R (tau about 0.8 to 1.2 us);
                                          // costs 72 cycles (1.44 us) a cold start, 120 with the check's move
  parameter int unsigned T_BIAS   = 64,   // longest wait for ok (1.28 us; the bias starts in ~0.11 us)
  parameter int unsigned T_ACK    = 32,   // longest wait for ack: 3 fb cycles at 11 MHz plus the ref synchroniser
  parameter int unsigned T_LOCK   = 400,  // LOCKING time-out (8 us), summed over restarts
  parameter int unsigned T_PROVEN = 400,  // a lock held this long re-grants the extra search
  parameter int unsigned T_DEAD   = 8,    // no move of fb's heartbeat (every 4 fb edges) for this long: fb dead
  parameter int unsigned N_LOW    = 32,   // wide low this many cycles in a row: LOCKED
  parameter int unsigned CHK_LO   = 62,   // floor(0.98 x 64): count at -0.8 V at most this
  parameter int unsigned CHK_HI   = 66,   // ceil(1.02 x 64): count at +0.8 V at least this
  parameter int unsigned CW       = 11    // window count width (hipq_fbcount)
) (
  input  wire           clk,
  input  wire           rst_n,
  // synchronised inputs
  input  wire           ok_s,
  input  wire           wide_s,
  input  wire           stuck_s,
  input  wire           lor_s,
  input  wire           hold_s,     // the freeze hold (hipq_freeze), synchronised
  // settings (hipq_regs)
  input  wire     [4:0] ndiv,
  input  wire           ovr,
  input  wire     [4:0] ovr_code,
  input  wire           apply,
  // window counter (hipq_fbcount)
  output logic          cnt_gate,
  output logic          cnt_req,
  input  wire           ack_s,
  input  wire  [CW-1:0] cnt_val,
  input  wire           beat_s,     // fb's heartbeat (hipq_fbcount), synchronised
  // outputs, registered
  output logic          bias_en,
  output logic          en_q,
  output logic          arm_q,
  output logic          rstn,
  output logic    [1:0] pre,
  output logic    [4:0] band,
  output logic    [1:0] p,
  output logic          s,
  output logic    [3:0] state,
  output logic          locked,
  output logic          cal_fail,
  output logic          hold_clr    // to hipq_freeze
);
  localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_SEARCH = 4'd2,
                         S_CHECK = 4'd3, S_CLOSE = 4'd4, S_LOCKING = 4'd5,
                         S_LOCKED = 4'd6, S_FREEZE = 4'd7, S_RESTART = 4'd8,
                         S_CAL_FAIL = 4'd9, S_APPLY = 4'd10;

  localparam logic [1:0] PRE_RUN = 2'b00, PRE_MID = 2'b01,
                         PRE_HIGH = 2'b10, PRE_LOW = 2'b11;

  // phases of one counted window (SEARCH and CHECK)
  localparam logic [1:0] PH_SETTLE = 2'd0, PH_GATE = 2'd1, PH_REQ = 2'd2;

  // ---- state ----------------------------------------------------------------
  logic [3:0]    state_n;
  logic [8:0]    tmr, tmr_n;             // every wait; 400 at most
  logic [8:0]    tl, tl_n;               // LOCKING cycles without lock, summed over restarts
  logic [1:0]    ph, ph_n;
  logic [2:0]    bitidx, bitidx_n;       // search bit being decided, 4..0
  logic          stale, stale_n;         // ack never fell before this window
  logic          chk_hi, chk_hi_n;       // CHECK: 0 counting at -0.8 V, 1 at +0.8 V
  logic          tried, tried_n;         // CHECK: the one move is spent
  logic [CW-1:0] c_lo, c_lo_n;           // CHECK: count at -0.8 V
  logic          settle, settle_n;       // CLOSE: tie vctl to 0 first
  logic          was_locking, was_locking_n;  // the loop has closed since the last search
  logic          researched, researched_n;    // the extra search after a time-out is spent
  logic          apply_pend, apply_pend_n;
  logic [5:0]    lowrun, lowrun_n;       // LOCKING: cycles of wide low in a row
  logic [7:0]    hist, hist_n;           // LOCKED: wide over the last 8 cycles
  // registered outputs, next values
  logic          bias_en_n, en_n, arm_n, rstn_n, gate_n, req_n, locked_n, cal_fail_n;
  logic [1:0]    pre_n;
  logic [4:0]    band_n;

  // ---- helpers ----------------------------------------------------------------
  function automatic logic [3:0] ones8(input logic [7:0] v);
    logic [3:0] n;
    n = 4'd0;
    for (int i = 0; i < 8; i++) n = n + {3'b000, v[i]};
    return n;
  endfunction

  logic [6:0]    win;        // the current window, ref cycles
  logic          cnt_done;   // a counted window has its result this cycle
  logic [CW-1:0] cnt_res;    // that result (0 when no acknowledge came)
  logic [CW:0]   chk_sum;
  logic          chk_pass, chk_up, chk_end, chk_reach;
  logic [7:0]    hist_new;

  assign win      = (state == S_SEARCH && bitidx != 3'd0) ? 7'(W_STEP) : 7'(W_LAST);
  // the wait before a count: long after a change of pre (every CHECK count)
  // and before the first search step (the filter was anywhere), short
  // between search steps (pre stays 01, vctl does not move)
  logic [5:0]    tset;
  assign tset     = (state == S_CHECK || bitidx == 3'd4) ? 6'(T_PRESET) : 6'(T_SETTLE);
  assign hist_new = {hist[6:0], wide_s};
  assign hold_clr = (state == S_FREEZE) && !lor_s && !stuck_s;

  // ---- fb's heartbeat, watched from the ref domain ---------------------------
  // fb_live: the synchronised heartbeat moved within the last T_DEAD ref
  // cycles. Held dead while the divider is held (rstn low: fb does not run,
  // and the fb domain's reset moves the heartbeat once), so after a release
  // fb reads live only from its first real move. It ends when the heartbeat
  // moves again. Only the sequencer reads it; it never sets lor or the freeze
  // hold: the reference watch runs on fb and cannot see fb stop, and this one
  // runs on ref and cannot see ref stop.
  logic       beat_d, fb_live;
  logic [3:0] quiet;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      beat_d <= 1'b0;
      quiet  <= 4'(T_DEAD);
    end else begin
      beat_d <= beat_s;
      if (!rstn)                 quiet <= 4'(T_DEAD);
      else if (beat_s != beat_d) quiet <= 4'd0;
      else if (quiet != 4'(T_DEAD)) quiet <= quiet + 4'd1;
    end
  assign fb_live = (quiet != 4'(T_DEAD));

  always_comb begin
    // hold everything by default
    state_n = state;   tmr_n = tmr;   tl_n = tl;   ph_n = ph;   bitidx_n = bitidx;
    stale_n = stale;   chk_hi_n = chk_hi;   tried_n = tried;   c_lo_n = c_lo;
    settle_n = settle; was_locking_n = was_locking;   researched_n = researched;
    lowrun_n = lowrun; hist_n = hist;
    bias_en_n = bias_en;   en_n = en_q;   arm_n = arm_q;   rstn_n = rstn;
    gate_n = cnt_gate;     req_n = cnt_req;   pre_n = pre;   band_n = band;
    locked_n = locked;     cal_fail_n = cal_fail;
    apply_pend_n = apply_pend | apply;

    cnt_done = 1'b0;
    cnt_res  = '0;
    chk_sum  = '0;
    chk_pass  = 1'b0;
    chk_up    = 1'b0;
    chk_end   = 1'b0;
    chk_reach = 1'b0;

    // ---- one counted window: settle, gate, handshake ---------------------------
    if (state == S_SEARCH || state == S_CHECK) begin
      case (ph)
        PH_SETTLE:  // the tie settles; the last acknowledge must have fallen
          if (tmr >= 9'(tset) - 9'd1 && (!ack_s || tmr == 9'(tset) - 9'd1 + 9'(T_ACK))) begin
            stale_n = ack_s;   // ack still high: fb stopped mid-handshake, count reads 0
            gate_n  = 1'b1;
            ph_n    = PH_GATE;
            tmr_n   = '0;
          end else begin
            tmr_n = tmr + 9'd1;
          end
        PH_GATE:    // gate high for exactly win ref periods
          if (tmr == 9'(win) - 9'd1) begin
            gate_n = 1'b0;
            req_n  = 1'b1;
            ph_n   = PH_REQ;
            tmr_n  = '0;
          end else begin
            tmr_n = tmr + 9'd1;
          end
        default:    // PH_REQ: wait for the fb domain's acknowledge
          if ((ack_s && !stale) || tmr == 9'(T_ACK - 1)) begin
            cnt_done = 1'b1;
            cnt_res  = (ack_s && !stale) ? cnt_val : '0;
            req_n    = 1'b0;
            ph_n     = PH_SETTLE;
            tmr_n    = '0;
          end else begin
            tmr_n = tmr + 9'd1;
          end
      endcase
    end

    // ---- the sequence -----------------------------------------------------------
    if ((apply_pend || apply) && state != S_RESET && state != S_BIAS && state != S_APPLY) begin
      // a shadowed write: en low, divider held; P and S load while rstn is low
      state_n = S_APPLY;   tmr_n = '0;   apply_pend_n = 1'b0;
      en_n = 1'b0;   arm_n = 1'b0;   rstn_n = 1'b0;   pre_n = PRE_MID;
      gate_n = 1'b0;   req_n = 1'b0;   locked_n = 1'b0;   cal_fail_n = 1'b0;
      was_locking_n = 1'b0;   researched_n = 1'b0;
    end else if (hold_s && state != S_RESET && state != S_BIAS && state != S_FREEZE &&
                 state != S_CAL_FAIL && state != S_APPLY) begin
      // en and arm are already low (hipq_freeze); band held, divider running
      state_n = S_FREEZE;   tmr_n = '0;
      en_n = 1'b0;   arm_n = 1'b0;   pre_n = PRE_RUN;
      gate_n = 1'b0;   req_n = 1'b0;   locked_n = 1'b0;
    end else begin
      case (state)
        S_RESET: begin
          state_n = S_BIAS;   tmr_n = '0;
          bias_en_n = 1'b1;   pre_n = PRE_MID;
        end

        S_BIAS:
          if (ok_s) begin
            apply_pend_n = 1'b0;    // settings taken as they stand now
            tmr_n = '0;   ph_n = PH_SETTLE;
            if (ovr) begin
              state_n = S_CLOSE;   settle_n = 1'b1;   band_n = ovr_code;
            end else begin
              state_n = S_SEARCH;  rstn_n = 1'b1;   band_n = 5'd16;   bitidx_n = 3'd4;
            end
          end else if (tmr == 9'(T_BIAS - 1)) begin
            state_n = S_CAL_FAIL;   cal_fail_n = 1'b1;
          end else begin
            tmr_n = tmr + 9'd1;
          end

        S_SEARCH:
          if (cnt_done) begin
            // below W: too slow, keep the bit; else clear it
            band_n = (cnt_res < CW'(win)) ? band : (band & ~(5'd1 << bitidx));
            if (bitidx == 3'd0) begin
              state_n = S_CHECK;   chk_hi_n = 1'b0;   tried_n = 1'b0;   pre_n = PRE_LOW;
            end else begin
              band_n   = band_n | (5'd1 << (bitidx - 3'd1));
              bitidx_n = bitidx - 3'd1;
            end
          end

        S_CHECK:
          if (cnt_done) begin
            if (!chk_hi) begin
              c_lo_n = cnt_res;   chk_hi_n = 1'b1;   pre_n = PRE_HIGH;
            end else begin
              chk_pass  = (c_lo <= CW'(CHK_LO)) && (cnt_res >= CW'(CHK_HI));
              chk_sum   = {1'b0, c_lo} + {1'b0, cnt_res};
              chk_up    = chk_sum < (CW+1)'(2 * W_LAST);
              // the move would run off the bank
              chk_end   = chk_up ? band == 5'd31 : band == 5'd0;
              chk_reach = (c_lo <= CW'(W_LAST)) && (cnt_res >= CW'(W_LAST));
              if (chk_pass || (chk_end && chk_reach)) begin
                state_n = S_CLOSE;   settle_n = 1'b1;   tmr_n = '0;
                rstn_n = 1'b0;   pre_n = PRE_MID;
              end else if (!tried && !chk_end) begin
                band_n = chk_up ? band + 5'd1 : band - 5'd1;
                tried_n = 1'b1;   chk_hi_n = 1'b0;   pre_n = PRE_LOW;
              end else begin
                state_n = S_CAL_FAIL;   cal_fail_n = 1'b1;
                rstn_n = 1'b0;   pre_n = PRE_MID;
              end
            end
          end

        S_CLOSE:
          if (tmr == (settle ? 9'(T_SETTLE - 1) : 9'd1)) begin
            // rstn and en on one ref edge, so the PFD's first pair of edges
            // belongs together (fb rises N ring cycles after rstn)
            state_n = S_LOCKING;   tmr_n = '0;   lowrun_n = '0;
            rstn_n = 1'b1;   en_n = 1'b1;   pre_n = PRE_RUN;
            was_locking_n = 1'b1;
            if (settle) tl_n = '0;   // a new band (search or override): a new LOCKING budget
          end else begin
            rstn_n = 1'b0;   en_n = 1'b0;   pre_n = settle ? PRE_MID : PRE_RUN;
            tmr_n = tmr + 9'd1;
          end

        S_LOCKING: begin
          // a dead fb is no lock: with fb stopped wide is never raised
          lowrun_n = (wide_s || !fb_live) ? 6'd0 : lowrun + 6'd1;
          if (!wide_s && fb_live && lowrun == 6'(N_LOW - 1)) begin
            state_n = S_LOCKED;   arm_n = 1'b1;   locked_n = 1'b1;
            tmr_n = '0;   hist_n = '0;
          end else if (tl >= 9'(T_LOCK - 1)) begin
            en_n = 1'b0;   tmr_n = '0;   tl_n = '0;   ph_n = PH_SETTLE;
            if (researched) begin
              state_n = S_CAL_FAIL;   cal_fail_n = 1'b1;   rstn_n = 1'b0;   pre_n = PRE_MID;
            end else begin
              researched_n = 1'b1;   was_locking_n = 1'b0;
              if (ovr) begin
                state_n = S_CLOSE;   settle_n = 1'b1;   band_n = ovr_code;
                rstn_n = 1'b0;   pre_n = PRE_MID;
              end else begin
                state_n = S_SEARCH;   band_n = 5'd16;   bitidx_n = 3'd4;   pre_n = PRE_MID;
              end
            end
          end else begin
            tl_n = tl + 9'd1;
          end
        end

        S_LOCKED: begin
          hist_n = hist_new;
          if (ones8(hist_new) >= 4'd4 || !fb_live) begin
            // loss of lock; a dead fb is one too (never a loss of reference:
            // lor stays the watch's own flag)
            state_n = S_RESTART;   tmr_n = '0;
            en_n = 1'b0;   arm_n = 1'b0;   rstn_n = 1'b0;   locked_n = 1'b0;
          end else if (tmr == 9'(T_PROVEN - 1)) begin
            // the lock has held: the extra search is granted again, and a
            // later loss of lock starts a new LOCKING budget
            researched_n = 1'b0;   tl_n = '0;
          end else begin
            tmr_n = tmr + 9'd1;
          end
        end

        S_FREEZE:
          if (lor_s || stuck_s) begin
            tmr_n = '0;
            if (lor_s) tl_n = '0;   // a reference loss: the relock gets a new LOCKING budget
          end else if (tmr == 9'd3) begin   // four ref edges back
            tmr_n = '0;   ph_n = PH_SETTLE;
            if (was_locking) begin
              state_n = S_RESTART;   rstn_n = 1'b0;
            end else if (ovr) begin
              state_n = S_CLOSE;   settle_n = 1'b1;   band_n = ovr_code;
              rstn_n = 1'b0;   pre_n = PRE_MID;
            end else begin
              state_n = S_SEARCH;   rstn_n = 1'b1;   band_n = 5'd16;   bitidx_n = 3'd4;
              pre_n = PRE_MID;
            end
          end else begin
            tmr_n = tmr + 9'd1;
          end

        S_RESTART:
          if (tmr == 9'd1) begin
            state_n = S_CLOSE;   settle_n = 1'b0;   tmr_n = '0;
          end else begin
            rstn_n = 1'b0;   en_n = 1'b0;   pre_n = PRE_RUN;
            tmr_n = tmr + 9'd1;
          end

        S_APPLY:
          if (tmr == 9'd1) begin
            tmr_n = '0;   ph_n = PH_SETTLE;
            if (ovr) begin
              state_n = S_CLOSE;   settle_n = 1'b1;   band_n = ovr_code;
            end else begin
              state_n = S_SEARCH;   rstn_n = 1'b1;   band_n = 5'd16;   bitidx_n = 3'd4;
            end
          end else begin
            tmr_n = tmr + 9'd1;
          end

        S_CAL_FAIL: ;   // en low, divider held, vctl tied to 0; left by APPLY only

        default: begin  // unused codes: start again
          state_n = S_RESET;
          bias_en_n = 1'b0;   en_n = 1'b0;   arm_n = 1'b0;   rstn_n = 1'b0;
          pre_n = PRE_RUN;   locked_n = 1'b0;   cal_fail_n = 1'b0;
        end
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= S_RESET;
      tmr         <= '0;
      tl          <= '0;
      ph          <= PH_SETTLE;
      bitidx      <= 3'd4;
      stale       <= 1'b0;
      chk_hi      <= 1'b0;
      tried       <= 1'b0;
      c_lo        <= '0;
      settle      <= 1'b1;
      was_locking <= 1'b0;
      researched  <= 1'b0;
      apply_pend  <= 1'b0;
      lowrun      <= '0;
      hist        <= '0;
      bias_en     <= 1'b0;
      en_q        <= 1'b0;
      arm_q       <= 1'b0;
      rstn        <= 1'b0;
      cnt_gate    <= 1'b0;
      cnt_req     <= 1'b0;
      pre         <= PRE_RUN;
      band        <= 5'd16;
      locked      <= 1'b0;
      cal_fail    <= 1'b0;
      p           <= 2'b11;   // N = 16
      s           <= 1'b0;
    end else begin
      state       <= state_n;
      tmr         <= tmr_n;
      tl          <= tl_n;
      ph          <= ph_n;
      bitidx      <= bitidx_n;
      stale       <= stale_n;
      chk_hi      <= chk_hi_n;
      tried       <= tried_n;
      c_lo        <= c_lo_n;
      settle      <= settle_n;
      was_locking <= was_locking_n;
      researched  <= researched_n;
      apply_pend  <= apply_pend_n;
      lowrun      <= lowrun_n;
      hist        <= hist_n;
      bias_en     <= bias_en_n;
      en_q        <= en_n;
      arm_q       <= arm_n;
      rstn        <= rstn_n;
      cnt_gate    <= gate_n;
      cnt_req     <= req_n;
      pre         <= pre_n;
      band        <= band_n;
      locked      <= locked_n;
      cal_fail    <= cal_fail_n;
      // P and S change only while the divider is held: N = 2P + S, p = P - 5
      if (!rstn) begin
        p <= 2'(ndiv[4:1] - 4'd5);
        s <= ndiv[0];
      end
    end
endmodule
`default_nettype wire
