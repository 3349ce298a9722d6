// seq_tb: a unit bench of hipq_ctrl's sequence, around a trivial behavioural
// ring and divider (not the project's model: a clock whose rate follows the
// band code and the control voltage). It checks the order of the states, the
// search direction, the band check, the register writes, the freeze and the
// watch, and prints
//   SEQ_TEST checks=<M> failures=<K>
// rtl/tb/run.py runs it on the RTL and on the synthesised netlist. Design aid
// for the logic only: no figure of the analog blocks comes from here.
//
// The ring: f = F0 x R^band x (1 + 0.10 x vctl), F0 = 330 MHz and R such
// that band 31 is 1300 MHz at vctl = 0 (the plan's span at tt, 4.5 % steps).
// pre ties vctl with a 20 ns time constant. With en high and pre = 00 the
// "loop" pulls vctl toward the value that makes f = N x 50 MHz with a 0.4 us
// time constant (clamped at +-1 V: a band that cannot reach it never locks),
// and wide is high while f is more than 0.3 % off. The divider holds fb low
// while rstn is low and gives its first rising edge N ring cycles after rstn
// rises, then one every N, high for one ring cycle. With wide_blind set, a
// stopped ring leaves wide low, as the PFD does (with fb stopped no pulse
// ends, so wide is never decided); with flaky set, the bench raises stuck on
// the first ref edge of every LOCKED (a lock that is lost again at once).
`timescale 1ns / 1ps
`default_nettype none
module seq_tb;
  // ---- DUT ----------------------------------------------------------------------
  logic       ref_clk = 1'b0, fb = 1'b0, por_n = 1'b1, ok = 1'b0, wide = 1'b0;
  wire        stuck;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = 8'h00;
  wire        bias_en, en, arm, s, rstn, locked, lor, cal_fail;
  wire  [1:0] pre, p;
  wire  [2:0] trim;
  wire  [4:0] band;
  wire  [7:0] reg_rdata;

  hipq_ctrl dut (.*);   // every pin on the bench's signal of its name

  localparam logic [3:0] S_RESET = 4'd0, S_BIAS = 4'd1, S_SEARCH = 4'd2,
                         S_CHECK = 4'd3, S_CLOSE = 4'd4, S_LOCKING = 4'd5,
                         S_LOCKED = 4'd6, S_FREEZE = 4'd7, S_RESTART = 4'd8,
                         S_CAL_FAIL = 4'd9, S_APPLY = 4'd10;

  // ---- checks ---------------------------------------------------------------------
  int checks = 0, failures = 0;
  task automatic expect_true(input bit cond, input string what);
    checks++;
    if (!cond) begin
      failures++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ---- reference ----------------------------------------------------------------
  bit  ref_on = 1'b1;
  real t_last_ref = 0.0;
  initial forever begin
    #10.0;
    if (ref_on) begin
      ref_clk = ~ref_clk;
      if (ref_clk) t_last_ref = $realtime;
    end else begin
      ref_clk = 1'b0;
    end
  end

  // ---- bias: ok 110 ns after bias_en (never, with bias_dead) ---------------------
  bit bias_dead = 1'b0;
  always @(bias_en) begin
    if (!bias_en) ok = 1'b0;
    else if (!bias_dead) #110 ok = bias_en;
  end

  // ---- ring, loop and divider -----------------------------------------------------
  real F0 = 330.0e6;
  real R  = 1.0452;            // (1300 / 330) ^ (1 / 31)
  real vctl = 0.0, phase = 0.0, f_ring = 0.0;
  bit  ring_alive = 1'b1;      // 0: the ring stalls (no fb)
  bit  no_lock = 1'b0;         // 1: the loop cannot settle (wide stays high)
  int  rc = 0;

  real KV_TOP = 0.10;          // slope of bands 30 and 31 above vctl = 0 (a short top)
  function automatic real kv_of(input int b, input real v);
    return (b >= 30 && v > 0.0) ? KV_TOP : 0.10;
  endfunction
  function automatic real f_of(input int b, input real v);
    return F0 * (R ** b) * (1.0 + kv_of(b, v) * v);
  endfunction
  function automatic int n_of(input logic [1:0] pp, input logic ss);
    return 2 * (int'(pp) + 5) + int'(ss);
  endfunction
  function automatic real v_need(input int b, input int n);
    real v;
    v = n * 50.0e6 / f_of(b, 0.0) - 1.0;
    v = v / kv_of(b, v);
    if (v > 1.0) v = 1.0;
    if (v < -1.0) v = -1.0;
    return v;
  endfunction

  always #0.1 begin
    case (pre)
      2'b01: vctl = vctl + (0.0 - vctl) * 0.1 / 20.0;
      2'b10: vctl = vctl + (0.8 - vctl) * 0.1 / 20.0;
      2'b11: vctl = vctl + (-0.8 - vctl) * 0.1 / 20.0;
      default:
        if (en === 1'b1 && ref_on && ring_alive && !no_lock)
          vctl = vctl + (v_need(band, n_of(p, s)) - vctl) * 0.1 / 400.0;
    endcase
    f_ring = ring_alive ? f_of(band, vctl) : 0.0;
    if (rstn !== 1'b1) begin
      phase = 0.0; rc = 0; fb = 1'b0;
    end else begin
      phase = phase + f_ring * 0.1e-9;
      if (phase >= 1.0) begin
        phase = phase - 1.0;
        rc = rc + 1;
        if (rc >= n_of(p, s)) begin rc = 0; fb = 1'b1; end
        else fb = 1'b0;
      end
    end
  end

  // the PFD's wide: the frequency 0.3 % off while the pump runs
  bit force_wide = 1'b0;
  bit wide_blind = 1'b0;
  always @(posedge ref_clk) begin
    #1;
    if (force_wide) wide = 1'b1;
    else if (en !== 1'b1) wide = 1'b0;
    else if (wide_blind && !ring_alive) wide = 1'b0;
    else wide = !ring_alive || no_lock ||
                (f_ring / (n_of(p, s) * 50.0e6) - 1.0 > 0.003) ||
                (f_ring / (n_of(p, s) * 50.0e6) - 1.0 < -0.003);
  end

  // the PFD's stuck: raised by the bench while arm is high, falls with en
  bit stuck_inj = 1'b0;
  // no delay: the PFD clears stuck in the same instant en falls, the hardest
  // case for the freeze hold (doc/failures/logic-freeze-en-glitch.md)
  assign stuck = stuck_inj & arm & en;

  // ---- monitors ---------------------------------------------------------------------
  // the state, read from STATUS[3:0] (reg_addr rests at 3) at each falling
  // ref edge, so that the bench runs on the RTL and on the netlist alike
  logic [3:0] st = 4'd0;
  always @(negedge ref_clk) if (reg_addr == 3'd3 && !reg_we) st <= reg_rdata[3:0];
  bit flaky = 1'b0;   // stuck on the first ref edge of every LOCKED
  always @(posedge ref_clk) if (flaky) stuck_inj <= (st == S_LOCKED);
  int  visits [0:15];
  real t_rstn_rise = -1.0;
  int  en_rstn_apart = 0;
  initial for (int i = 0; i < 16; i++) visits[i] = 0;
  real t_enter [0:15];             // the last entry into each state
  always @(st) begin visits[st]++; t_enter[st] = $realtime; end
  int  band_at_check = -1;         // the search's code, as CHECK begins
  always @(st) if (st == S_CHECK) band_at_check = band;
  always @(posedge rstn) t_rstn_rise = $realtime;
  // R3: rstn and en rise on one ref edge (en rising is always a CLOSE)
  always @(posedge en) begin
    if (($realtime - t_rstn_rise) > 5.0) en_rstn_apart++;
  end

  // the longest stay in LOCKING (ns), and rises of lor, since clear_visits
  logic [3:0] st_prev = 4'd0;
  real t_st = 0.0, lk_max = 0.0;
  int  lor_rose = 0;
  bit show_states = 1'b0;
  initial show_states = $test$plusargs("states");
  always @(st) begin
    if (show_states) $display("# %0.1f ns: state %0d", $realtime, st);
    if (st_prev == S_LOCKING && $realtime - t_st > lk_max) lk_max = $realtime - t_st;
    st_prev = st;   t_st = $realtime;
  end
  always @(posedge lor) lor_rose++;

  task automatic clear_visits();
    for (int i = 0; i < 16; i++) visits[i] = 0;
    lk_max = 0.0;   lor_rose = 0;
  endtask

  // ---- the wait before each count (the presets' settling) ------------------------
  // From the last change of pre to the rise of the count gate (dut.cnt_gate, a
  // net of the RTL and of the netlist alike): every CHECK count at least
  // 32 ref cycles; the first step of each search at least 32 cycles after
  // SEARCH was entered (st is read half a cycle late: 31.5 cycles); the other
  // search steps keep the short wait, 8 cycles after the last count's
  // handshake: 8 to 24 cycles after the previous gate fell (counted where
  // ring and reference ran since that fall: a count with no acknowledge
  // waits T_ACK more, and a stopped reference stops every wait).
  real t_pre_chg = 0.0, t_srch = 0.0, t_gfall = 0.0;
  bit  srch_first = 1'b0;
  int  g_chk = 0, g_chk_bad = 0, g_first = 0, g_first_bad = 0, g_step = 0, g_step_bad = 0;
  real g_chk_min = 1.0e9, g_first_min = 1.0e9, g_step_max = 0.0;
  always @(pre) t_pre_chg = $realtime;
  always @(st) if (st == S_SEARCH) begin t_srch = $realtime; srch_first = 1'b1; end
  bit  g_clean = 1'b0;   // ring and reference ran since the gate fell
  always @(negedge dut.cnt_gate) begin t_gfall = $realtime; g_clean = ring_alive && ref_on; end
  always @(negedge ref_on or negedge ring_alive) g_clean = 1'b0;
  always @(posedge dut.cnt_gate) begin
    if (st == S_CHECK) begin
      g_chk++;
      if ($realtime - t_pre_chg < 32 * 20.0 - 1.0) g_chk_bad++;
      if ($realtime - t_pre_chg < g_chk_min) g_chk_min = $realtime - t_pre_chg;
    end else if (st == S_SEARCH && srch_first) begin
      g_first++;   srch_first = 1'b0;
      if ($realtime - t_srch < 31.5 * 20.0 - 1.0) g_first_bad++;
      if ($realtime - t_srch < g_first_min) g_first_min = $realtime - t_srch;
    end else if (st == S_SEARCH && g_clean) begin
      g_step++;
      if ($realtime - t_gfall < 8 * 20.0 || $realtime - t_gfall > 24 * 20.0) begin
        g_step_bad++;
        $display("# step gap %0.0f ns at %0.1f ns", $realtime - t_gfall, $realtime);
      end
      if ($realtime - t_gfall > g_step_max) g_step_max = $realtime - t_gfall;
    end
  end

  // wait for a state, at most us microseconds; false on time-out
  task automatic wait_state(input logic [3:0] want, input real us, output bit hit);
    real t0;
    t0 = $realtime;
    hit = 1'b0;
    while (($realtime - t0) < us * 1000.0) begin
      #5;
      if (st == want) begin hit = 1'b1; break; end
    end
  endtask

  task automatic reg_write(input logic [2:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a; reg_wdata = d; reg_we = 1'b1;
    @(negedge ref_clk);
    reg_we = 1'b0; reg_addr = 3'd3;
  endtask

  // a shadowed write: the sequencer must enter APPLY within two ref cycles
  task automatic reg_apply(input logic [2:0] a, input logic [7:0] d);
    bit h;
    reg_write(a, d);
    wait_state(S_APPLY, 0.05, h);
    expect_true(h, $sformatf("write of %0d to register %0d: APPLY", d, a));
  endtask

  task automatic reg_read(input logic [2:0] a, output logic [7:0] d);
    @(negedge ref_clk);
    reg_addr = a;
    #5 d = reg_rdata;                 // the read path settles (unit delays on the netlist)
    reg_addr = 3'd3;
  endtask

  task automatic por();
    #1 por_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #1 por_n = 1'b1;
  endtask

  // the band the rules should pick at vctl = 0: the highest code whose count
  // is below W (the ring below target), then the check's move, if any
  function automatic int band_expected(input int n);
    int b;
    real t;
    t = n * 50.0e6;
    b = 0;
    for (int c = 0; c < 32; c++) if (f_of(c, 0.0) < t) b = c;
    return b;
  endfunction

  // ---- the watch alone: fb swept, reference healthy or stopped ---------------------
  logic ref2 = 1'b0, fb2 = 1'b0, wrst_n = 1'b0, lor2;
  bit   ref2_on = 1'b0;
  real  fb2_half = 10.0;
  bit   fb2_on = 1'b0;
  hipq_refwatch u_watch2 (.ref_clk(ref2), .ref_rst_n(wrst_n), .fb(fb2),
                          .fb_rst_n(wrst_n), .lor(lor2));
  initial forever begin #10.0; if (ref2_on) ref2 = ~ref2; end
  initial forever begin #(fb2_half); if (fb2_on) fb2 = ~fb2; end

  // ---- scenarios ---------------------------------------------------------------------
  bit         hit;
  logic [7:0] d;
  int         b0, b1;
  real        t0, t1, t_en;
  real        fbs [0:11] = '{20.0, 23.0, 25.0, 27.0, 33.0, 40.0, 50.0, 66.0, 80.0, 100.0, 133.0, 170.0};

  initial begin
    // ==== 1. cold start, N = 16 (800 MHz) ==============================================
    por();
    t0 = $realtime;
    wait_state(S_SEARCH, 3.0, hit);  expect_true(hit, "cold start: SEARCH after BIAS");
    expect_true(band == 5'd16, "search starts at code 16");
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "cold start: LOCKED");
    t1 = $realtime;
    $display("cold start (behavioural ring, N = 16): %0.2f us, band %0d, vctl %0.3f V",
             (t1 - t0) / 1000.0, band, vctl);
    $display("cold start: SEARCH at %0.2f us, CHECK %0.2f, CLOSE %0.2f, LOCKING %0.2f, LOCKED %0.2f",
             (t_enter[S_SEARCH] - t0) / 1000.0, (t_enter[S_CHECK] - t0) / 1000.0,
             (t_enter[S_CLOSE] - t0) / 1000.0, (t_enter[S_LOCKING] - t0) / 1000.0,
             (t_enter[S_LOCKED] - t0) / 1000.0);
    expect_true((t1 - t0) < 20000.0, "cold start within 20 us");
    b0 = band_expected(16);
    expect_true(band >= b0 - 1 && band <= b0 + 1, $sformatf(
      "search direction: band %0d, expected %0d +-1 (count resolution, the check's move)", band, b0));
    expect_true(f_of(band, -0.8) < 800.0e6 && f_of(band, 0.8) > 800.0e6,
                "the chosen band brackets 800 MHz over the window");
    expect_true(visits[S_CHECK] == 1 && visits[S_CLOSE] == 1, "one CHECK and one CLOSE");
    expect_true(arm === 1'b1 && locked === 1'b1 && en === 1'b1 && rstn === 1'b1,
                "LOCKED: arm, locked, en and rstn high");
    expect_true(p == 2'b11 && s == 1'b0, "N = 16: p = 11, s = 0");
    expect_true(trim == 3'd2, "trim resets to 2");
    expect_true(en_rstn_apart == 0, "rstn and en rose on one ref edge");

    // ==== 2. N written while locked: 16 -> 10 -> 16, and 15 -> 16 =====================
    clear_visits();
    reg_write(3'd0, 8'd10);
    #25 expect_true(en === 1'b0 && rstn === 1'b0, "N write: en and divider held one cycle after the write");
    wait_state(S_SEARCH, 1.0, hit);  expect_true(hit, "N = 10: SEARCH");
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "N = 10: LOCKED");
    expect_true(visits[S_APPLY] == 1 && visits[S_SEARCH] == 1, "N = 10: APPLY then SEARCH");
    expect_true(p == 2'b00 && s == 1'b0, "N = 10: p = 00, s = 0");
    b1 = band_expected(10);
    expect_true(band >= b1 - 1 && band <= b1 + 1, $sformatf("N = 10: band %0d, expected %0d +-1", band, b1));
    expect_true(f_of(band, -0.8) < 500.0e6 && f_of(band, 0.8) > 500.0e6,
                "N = 10: the chosen band brackets 500 MHz over the window");
    reg_read(3'd0, d); expect_true(d == 8'd10, "NDIV reads 10");
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "N 10 -> 16: LOCKED");
    reg_apply(3'd0, 8'd15);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "N = 15: LOCKED");
    expect_true(p == 2'b10 && s == 1'b1, "N = 15: p = 10, s = 1");
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "N 15 -> 16: LOCKED");
    expect_true(en_rstn_apart == 0, "rstn and en rose on one ref edge (after N writes)");

    // ==== 3. N = 17 refused ==============================================================
    clear_visits();
    reg_write(3'd0, 8'd17);
    #200;
    reg_read(3'd0, d);  expect_true(d == 8'd16, "N = 17 refused: NDIV still 16");
    reg_read(3'd3, d);  expect_true(d[7] == 1'b1, "N = 17 refused: n_err set");
    expect_true(st == S_LOCKED && visits[S_APPLY] == 0, "N = 17 refused: still LOCKED, no APPLY");
    reg_write(3'd3, 8'h80);
    reg_write(3'd0, 8'd9);
    #200;
    reg_read(3'd0, d);  expect_true(d == 8'd16, "N = 9 refused: NDIV still 16");
    reg_read(3'd3, d);  expect_true(d[7] == 1'b1, "N = 9 refused: n_err set");
    reg_write(3'd3, 8'h7f);
    reg_read(3'd3, d);  expect_true(d[7] == 1'b1, "STATUS write without bit 7 keeps n_err");
    reg_write(3'd3, 8'h80);
    reg_read(3'd3, d);  expect_true(d[7] == 1'b0, "STATUS write with bit 7 clears n_err");
    expect_true(d[3:0] == S_LOCKED && d[4] == 1'b1 && d[6] == 1'b0, "STATUS reads LOCKED, locked, no cal_fail");
    reg_read(3'd4, d);  expect_true(d[4:0] == band, "BAND reads the band in use");
    reg_write(3'd2, 8'd5);
    expect_true(trim == 3'd5, "TRIM applied at once");
    reg_write(3'd2, 8'd2);

    // ==== 4. band override on and off ===================================================
    clear_visits();
    b0 = band;
    reg_apply(3'd1, 8'h20 | 8'(b0));
    wait_state(S_LOCKED, 10.0, hit); expect_true(hit, "override: LOCKED");
    expect_true(visits[S_SEARCH] == 0 && visits[S_CHECK] == 0 && visits[S_CLOSE] == 1,
                "override: CLOSE without SEARCH or CHECK");
    expect_true(band == b0, "override: band is the override code");
    reg_read(3'd1, d);  expect_true(d == (8'h20 | 8'(b0)), "BANDOVR reads back");
    clear_visits();
    reg_apply(3'd1, 8'h00);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "override off: LOCKED");
    expect_true(visits[S_SEARCH] == 1, "override off: SEARCH again");

    // ==== 5. reference lost 10 us while LOCKED, back at four phases =====================
    for (int k = 0; k < 4; k++) begin
      clear_visits();
      b0 = band;
      @(posedge ref_clk);
      #(2.0 + 4.0 * k) ref_on = 1'b0;
      t0 = t_last_ref;
      wait (en === 1'b0);
      t_en = $realtime;
      expect_true(t_en - t0 < 300.0, $sformatf(
        "ref lost: en low %0.1f ns after the last ref edge (8 fb cycles and the synchroniser)", t_en - t0));
      #10000;
      expect_true(lor === 1'b1, "ref lost: lor high");
      expect_true(rstn === 1'b1, "ref lost: divider running");
      expect_true(band == b0, "ref lost: band held");
      ref_on = 1'b1;
      t0 = $realtime;
      wait_state(S_FREEZE, 0.2, hit);  expect_true(hit, "ref back: FREEZE");
      wait (en === 1'b1);
      t1 = $realtime;
      expect_true(t1 - t0 < 500.0, "ref back: pump enabled again within 25 ref cycles");
      wait_state(S_LOCKED, 10.0, hit); expect_true(hit, "ref back: LOCKED");
      $display("ref back (phase step %0d): en high %0.0f ns, LOCKED %0.2f us after its return",
               k, t1 - t0, ($realtime - t0) / 1000.0);
      expect_true(visits[S_FREEZE] == 1 && visits[S_RESTART] == 1 && visits[S_SEARCH] == 0,
                  "ref back: FREEZE, RESTART, no SEARCH");
      expect_true(lor === 1'b0, "ref back: lor low");
    end

    // ==== 6. stuck while LOCKED, reference present: loss of lock ========================
    clear_visits();
    b0 = band;
    @(posedge ref_clk) #3;
    stuck_inj = 1'b1;
    t0 = $realtime;
    wait (en === 1'b0);
    expect_true($realtime - t0 < 5.0, "stuck: en low at once, a few gate delays (no ref edge needed)");
    #50 stuck_inj = 1'b0;
    wait_state(S_FREEZE, 0.2, hit);  expect_true(hit, "stuck: FREEZE");
    wait_state(S_LOCKED, 10.0, hit); expect_true(hit, "stuck: LOCKED again");
    expect_true(visits[S_FREEZE] == 1 && visits[S_RESTART] == 1 && visits[S_SEARCH] == 0,
                "stuck: FREEZE, RESTART, CLOSE, no SEARCH");
    expect_true(band == b0, "stuck: band held");

    // ==== 7. wide high in 3 of 8 cycles: no loss; in 4 of 8: loss of lock ===============
    clear_visits();
    for (int k = 0; k < 3; k++) begin
      @(negedge ref_clk) force_wide = 1'b1;
      @(negedge ref_clk) force_wide = 1'b0;
      @(negedge ref_clk);
    end
    #400 expect_true(st == S_LOCKED && visits[S_RESTART] == 0, "wide in 3 of 8: still LOCKED");
    for (int k = 0; k < 4; k++) begin
      @(negedge ref_clk) force_wide = 1'b1;
      @(negedge ref_clk) force_wide = 1'b0;
    end
    wait_state(S_RESTART, 1.0, hit); expect_true(hit, "wide in 4 of 8: RESTART");
    wait_state(S_LOCKED, 10.0, hit); expect_true(hit, "after loss of lock: LOCKED again");

    // ==== 8. reference lost during SEARCH: the search starts again ======================
    clear_visits();
    reg_apply(3'd0, 8'd12);
    wait_state(S_SEARCH, 1.0, hit);
    #1500 ref_on = 1'b0;
    #3000 expect_true(en === 1'b0 && lor === 1'b1, "ref lost in SEARCH: lor");
    ref_on = 1'b1;
    wait_state(S_FREEZE, 1.0, hit); expect_true(hit, "ref lost in SEARCH: FREEZE");
    wait_state(S_SEARCH, 1.0, hit); expect_true(hit, "freeze before LOCKING returns to SEARCH");
    expect_true(band == 5'd16, "search restarts at code 16");
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "N = 12: LOCKED after the new search");
    expect_true(visits[S_RESTART] == 0, "freeze before LOCKING: no RESTART");

    // ==== 9. the loop cannot settle: one more SEARCH, then CAL_FAIL =====================
    clear_visits();
    no_lock = 1'b1;
    reg_apply(3'd0, 8'd16);
    wait_state(S_CAL_FAIL, 40.0, hit); expect_true(hit, "no lock: CAL_FAIL");
    expect_true(visits[S_SEARCH] == 2 && visits[S_LOCKING] == 2, "no lock: two searches, two LOCKING time-outs");
    expect_true(cal_fail === 1'b1 && en === 1'b0 && locked === 1'b0, "CAL_FAIL: cal_fail high, en low");
    no_lock = 1'b0;
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "a write leaves CAL_FAIL and locks");

    // ==== 10. a calibration that cannot succeed: target above the ring ===================
    clear_visits();
    F0 = 330.0e6 * 0.5;           // band 31 reaches 650 MHz x 1.08: 800 MHz is out of reach
    reg_apply(3'd0, 8'd16);
    wait_state(S_CAL_FAIL, 20.0, hit); expect_true(hit, "ring too slow: CAL_FAIL");
    expect_true(visits[S_LOCKING] == 0, "ring too slow: CAL_FAIL from CHECK, loop never closed");
    expect_true(band == 5'd31, "ring too slow: search went up to band 31");
    F0 = 330.0e6 * 2.5;           // band 0 at 825 MHz x 0.92 = 759: 500 MHz out of reach
    clear_visits();
    reg_apply(3'd0, 8'd10);
    wait_state(S_CAL_FAIL, 20.0, hit); expect_true(hit, "ring too fast: CAL_FAIL");
    expect_true(band == 5'd0, "ring too fast: search went down to band 0");

    // ==== 10b. the bank's end codes: a short margin closes, a short reach fails ==========
    // Band 31's top at +0.8 V 1.3 % above 800 MHz: counts 55 and 64 or 65,
    // under the 66 the check wants, and no code above. The counts bracket
    // 64, so the loop closes and locks on band 31.
    F0 = 1.013 * 800.0e6 / ((R ** 31) * 1.08);
    clear_visits();
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit);
    expect_true(hit && band == 5'd31 && visits[S_CAL_FAIL] == 0 && visits[S_CLOSE] == 1,
                $sformatf("top 1.3 %% past the target: band %0d LOCKED %b, %0d CAL_FAIL", band, hit, visits[S_CAL_FAIL]));
    // band 31's top 2 % short of 800 MHz: counts 62 or 63 do not reach 64
    F0 = 800.0e6 / 1.02 / ((R ** 31) * 1.08);
    clear_visits();
    reg_apply(3'd0, 8'd16);
    wait_state(S_CAL_FAIL, 20.0, hit);
    expect_true(hit && band == 5'd31 && visits[S_CLOSE] == 0 && visits[S_LOCKING] == 0,
                $sformatf("top 2 %% short of the target: CAL_FAIL %b from CHECK, band %0d, %0d CLOSE", hit, band, visits[S_CLOSE]));
    // band 0's bottom at -0.8 V 1.3 % under 500 MHz: counts 63 or 64 and 74
    F0 = 500.0e6 / 1.013 / 0.92;
    clear_visits();
    reg_apply(3'd0, 8'd10);
    wait_state(S_LOCKED, 25.0, hit);
    expect_true(hit && band == 5'd0 && visits[S_CAL_FAIL] == 0 && visits[S_CLOSE] == 1,
                $sformatf("bottom 1.3 %% under the target: band %0d LOCKED %b, %0d CAL_FAIL", band, hit, visits[S_CAL_FAIL]));
    // band 0's bottom 2 % above 500 MHz: counts 65 or 66 are all above 64
    F0 = 1.02 * 500.0e6 / 0.92;
    clear_visits();
    reg_apply(3'd0, 8'd10);
    wait_state(S_CAL_FAIL, 20.0, hit);
    expect_true(hit && band == 5'd0 && visits[S_CLOSE] == 0 && visits[S_LOCKING] == 0,
                $sformatf("bottom 2 %% above the target: CAL_FAIL %b from CHECK, band %0d, %0d CLOSE", hit, band, visits[S_CLOSE]));
    // The end code from the check's move: bands 30 and 31 rise 1.2 % from
    // 0 to +0.8 V, band 31 at vctl = 0 0.2 % above 800 MHz. The search ends
    // on 30 (31 counts 64 or 65); 30 counts 59 or 60 at the top, a middle
    // code, so it moves up once; 31 then counts 64 or 65 at the top, short
    // of 66 with no code above, and closes.
    F0 = 1.002 * 800.0e6 / (R ** 31);
    KV_TOP = 0.015;
    clear_visits();
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit);
    expect_true(hit && band_at_check == 30 && band == 5'd31 && visits[S_CAL_FAIL] == 0,
                $sformatf("short top after the move: search %0d, band %0d LOCKED %b, %0d CAL_FAIL",
                          band_at_check, band, hit, visits[S_CAL_FAIL]));
    KV_TOP = 0.10;
    F0 = 330.0e6;

    // ==== 11. the ring stalls while LOCKED: stuck, then no count, then CAL_FAIL ==========
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "before the stall: LOCKED");
    clear_visits();
    ring_alive = 1'b0;
    #200 stuck_inj = 1'b1;         // up stays on with no fb: the PFD flags stuck
    #50  stuck_inj = 1'b0;
    wait_state(S_CAL_FAIL, 40.0, hit); expect_true(hit, "stalled ring: CAL_FAIL, no hang");
    expect_true(visits[S_SEARCH] == 1, "stalled ring: one more search (counts with no acknowledge read 0)");
    expect_true(band == 5'd31, "stalled ring: counts of 0 read as too slow, search went up");
    ring_alive = 1'b1;

    // ==== 11b. the ring stalls in LOCKING and wide stays low (as the PFD) ================
    // A dead fb is no lock: the override's band times out in LOCKING twice
    // (400 cycles each), then CAL_FAIL; never LOCKED, and no loss of reference.
    wide_blind = 1'b1;
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "before the blind stalls: LOCKED");
    b0 = band;
    reg_apply(3'd1, 8'h20 | 8'(b0));
    clear_visits();
    wait_state(S_LOCKING, 2.0, hit); expect_true(hit, "override: LOCKING");
    ring_alive = 1'b0;
    wait_state(S_CAL_FAIL, 30.0, hit);
    expect_true(hit, "stall in LOCKING, wide low: CAL_FAIL");
    expect_true(visits[S_LOCKED] == 0, "stall in LOCKING, wide low: never LOCKED");
    expect_true(visits[S_LOCKING] == 2 && visits[S_SEARCH] == 0,
                $sformatf("stall in LOCKING: two LOCKING time-outs under the override (%0d LOCKING, %0d SEARCH)",
                          visits[S_LOCKING], visits[S_SEARCH]));
    expect_true(lk_max < 410 * 20.0, $sformatf("stall in LOCKING: longest LOCKING %0.0f ns, under 410 cycles", lk_max));
    expect_true(lor_rose == 0 && visits[S_FREEZE] == 0, "stall in LOCKING: a dead fb raises no lor, no FREEZE");
    reg_read(3'd3, d);  expect_true(d[5] == 1'b0 && d[6] == 1'b1, "stall in LOCKING: STATUS lor 0, cal_fail 1");

    // ==== 11c. the ring stalls in LOCKED with no stuck and wide low ======================
    // fb dead in LOCKED is loss of lock (RESTART), not a loss of reference.
    ring_alive = 1'b1;
    reg_apply(3'd1, 8'h20 | 8'(b0));
    wait_state(S_LOCKED, 10.0, hit); expect_true(hit, "override again: LOCKED");
    clear_visits();
    @(posedge ref_clk) #3 ring_alive = 1'b0;
    t0 = $realtime;
    wait_state(S_RESTART, 1.0, hit);
    expect_true(hit && $realtime - t0 < 400.0, $sformatf(
      "stall in LOCKED, no stuck: RESTART %0.0f ns after the stall (within 20 ref cycles)", $realtime - t0));
    expect_true(lor === 1'b0 && lor_rose == 0 && visits[S_FREEZE] == 0,
                "stall in LOCKED: no lor, no FREEZE (fb dead is not a loss of reference)");
    wait_state(S_CAL_FAIL, 30.0, hit);
    expect_true(hit && visits[S_LOCKED] == 0 && visits[S_SEARCH] == 0,
                "stall in LOCKED: CAL_FAIL after the LOCKING time-outs, never LOCKED again");
    expect_true(lk_max < 410 * 20.0, $sformatf("stall in LOCKED: longest LOCKING %0.0f ns, under 410 cycles", lk_max));
    ring_alive = 1'b1;
    wide_blind = 1'b0;
    reg_apply(3'd1, 8'h00);
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "override off: LOCKED");

    // ==== 11d. a lock lost again at once, over and over ================================
    // stuck on the first edge of every LOCKED: the LOCKING cycles add up over
    // the restarts, one extra search, then CAL_FAIL (no endless loop).
    clear_visits();
    reg_apply(3'd0, 8'd16);
    flaky = 1'b1;
    wait_state(S_CAL_FAIL, 80.0, hit);
    expect_true(hit, "a lock lost at once, again and again: CAL_FAIL");
    expect_true(visits[S_SEARCH] == 2 && visits[S_LOCKED] >= 4,
                $sformatf("a lock lost at once: the extra search once (%0d SEARCH, %0d LOCKED)",
                          visits[S_SEARCH], visits[S_LOCKED]));
    flaky = 1'b0;
    stuck_inj = 1'b0;

    // ==== 11e. a lock that has held grants the extra search again =====================
    // one time-out spends the extra search; its lock holds 10 us (over 400
    // cycles); a loss of lock then may end in a new search before CAL_FAIL.
    no_lock = 1'b1;
    reg_apply(3'd0, 8'd16);
    wait_state(S_LOCKING, 25.0, hit);
    wait_state(S_SEARCH, 10.0, hit); expect_true(hit, "no lock: the extra search");
    no_lock = 1'b0;
    wait_state(S_LOCKED, 25.0, hit); expect_true(hit, "after the extra search: LOCKED");
    #10000;
    clear_visits();
    no_lock = 1'b1;
    wait_state(S_CAL_FAIL, 40.0, hit);
    expect_true(hit && visits[S_RESTART] >= 1 && visits[S_SEARCH] == 1,
                $sformatf("a lock held 10 us, then lost: one new search, then CAL_FAIL (%0d SEARCH)", visits[S_SEARCH]));
    no_lock = 1'b0;

    // the waits before the counts, over every search and check above
    expect_true(g_chk > 0 && g_chk_bad == 0, $sformatf(
      "CHECK counts wait 32 ref cycles after pre changes: %0d of %0d short, shortest %0.0f ns", g_chk_bad, g_chk, g_chk_min));
    expect_true(g_first > 0 && g_first_bad == 0, $sformatf(
      "first search steps wait 32 ref cycles: %0d of %0d short, shortest %0.0f ns", g_first_bad, g_first, g_first_min));
    expect_true(g_step > 0 && g_step_bad == 0, $sformatf(
      "later search steps keep the short wait: %0d of %0d outside 8 to 24 cycles, longest %0.0f ns", g_step_bad, g_step, g_step_max));

    // ==== 12. no ok from the bias: CAL_FAIL after 64 ref cycles ========================
    bias_dead = 1'b1;
    clear_visits();
    por();
    wait_state(S_CAL_FAIL, 3.0, hit); expect_true(hit, "no ok: CAL_FAIL");
    expect_true(visits[S_SEARCH] == 0, "no ok: no search");
    bias_dead = 1'b0;

    // ==== 13. the watch alone: fb from 20 to 170 MHz =====================================
    ref2_on = 1'b1;
    #40 wrst_n = 1'b1;
    for (int k = 0; k < 12; k++) begin
      fb2_half = 500.0 / fbs[k];
      fb2_on = 1'b1;
      ref2_on = 1'b1;
      hit = 1'b0;
      t0 = $realtime;
      while ($realtime - t0 < 3000.0) begin
        @(posedge fb2);
        if ($realtime - t0 > 200.0 && lor2 === 1'b1) hit = 1'b1;   // after start-up
      end
      expect_true(!hit, $sformatf("watch: no loss flagged with fb at %0.0f MHz and ref healthy", fbs[k]));
      ref2_on = 1'b0;
      t0 = $realtime;
      hit = 1'b0;
      while ($realtime - t0 < 2000.0) begin
        @(posedge fb2);
        if (lor2 === 1'b1) begin hit = 1'b1; break; end
      end
      expect_true(hit, $sformatf("watch: loss flagged with fb at %0.0f MHz and ref stopped", fbs[k]));
      expect_true(($realtime - t0) < 12.5 * 2.0 * fb2_half + 20.0 + 40.0,
                  $sformatf("watch: flagged within 12 fb cycles of the last change (fb %0.0f MHz)", fbs[k]));
    end

    $display("# seq_tb: ended at %0.1f us", $realtime / 1000.0);
    $display("SEQ_TEST checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  initial begin
    #1500000;
    $display("SEQ_TEST timeout");
    $fatal(1, "seq_tb: time-out");
  end
endmodule
`default_nettype wire
