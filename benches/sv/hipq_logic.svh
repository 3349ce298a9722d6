// hipq_logic.svh: the logic's self-checking bench (case logic, included in
// hipq_tb): the cases that no corner bears on, around the fit given (a short
// tt fit). Each check prints `PASS name` or `FAIL: name why`; the run ends
// with `failures = K`, K counting failed checks and failed assertions.

  localparam real FREF = 50e6;
  int S_LIST[10] = '{BIAS, SEARCH, CHECK, CLOSE, LOCKING, LOCKED, FREEZE, RESTART, APPLY, CAL_FAIL};

  function automatic int band_lo(); int b; for (b = 0; b < 32; b++) if (ring_has(b)) return b; return -1; endfunction
  function automatic int band_hi(); int b; for (b = 31; b >= 0; b--) if (ring_has(b)) return b; return -1; endfunction

  // states entered since index i0 of the log
  function automatic bit log_has(input int i0, input int want);
    int i;
    for (i = i0; i < st_log.size(); i++) if (st_log[i] == want) return 1;
    return 0;
  endfunction
  function automatic int log_count(input int i0, input int want);
    int i, k;
    k = 0;
    for (i = i0; i < st_log.size(); i++) if (st_log[i] == want) k++;
    return k;
  endfunction
  function automatic string log_text(input int i0);
    int i; string t;
    t = "";
    for (i = i0; i < st_log.size(); i++) t = {t, (i == i0) ? "" : ">", sname(st_log[i])};
    return t;
  endfunction
  // the longest stay in a state since index i0 (reference cycles)
  function automatic real log_longest(input int i0, input int want);
    int i; real t_end, d, m;
    m = 0;
    for (i = i0; i < st_log.size(); i++) if (st_log[i] == want) begin
      t_end = (i + 1 < st_log.size()) ? st_tlog[i + 1] : $realtime;
      d = (t_end - st_tlog[i]) / tref_ps;
      if (d > m) m = d;
    end
    return m;
  endfunction

  // ring within 0.1 % of N x fref and the phase error holding a final stretch since t0
  function automatic string lock_problem(input int nn, input real t0);
    real fr;
    fr = f_ring();
    if (st != LOCKED) return $sformatf("state %s, not LOCKED", sname(st));
    if (fr < 0.999 * nn * 1e12 / tref_ps || fr > 1.001 * nn * 1e12 / tref_ps)
      return $sformatf("ring at %.3f MHz against %.3f", fr / 1e6, nn * 1e6 / tref_ps);
    if (pe_stretch(t0) < 0) return "phase error never held +-30 ps for 20 cycles";
    return "";
  endfunction

  // ---------------------------------------------------------------- calibration that can't succeed
  task automatic lg_cal_fail(input string name, input real ft, input int nn);
    bit got; int a0;
    a0 = assert_failures;
    cold(ft / nn, nn, -1);
    wait_state(CAL_FAIL, 2000, got);
    if (got) #(100 * tref_ps);
    check(got && st == CAL_FAIL && cal_fail && !log_has(0, LOCKED) && assert_failures == a0, name,
          $sformatf("target %.1f MHz, N %0d: states %s, cal_fail %b, band %0d", ft / 1e6, nn,
                    log_text(0), cal_fail, band));
  endtask

  // ---------------------------------------------------------------- the check at the bank's ends (T1)
  // A target 1.5 % inside an end band's frequency at its tie counts 63 or 64
  // (band 0 at the low tie) or 64 or 65 (band 31 at the high tie): the 2 %
  // margin is short and there is no code beyond, but the counts bracket 64.
  // The loop must close on that band, once, and lock.
  task automatic lg_end_lock(input string name, input real ft, input int nn, input int b_end);
    bit got; int a0; real t0; string pr;
    a0 = assert_failures;
    cold(ft / nn, nn, -1);
    t0 = $realtime;
    wait_state(LOCKED, 1500, got);
    if (got) #(150 * tref_ps);
    if (got) pr = lock_problem(nn, t0);
    else pr = "no LOCKED within 1500 cycles";
    check(got && pr == "" && band == b_end && log_count(0, CLOSE) == 1 && !log_has(0, CAL_FAIL) &&
          assert_failures == a0, name,
          $sformatf("target %.1f MHz, N %0d, band %0d's tie at %.1f MHz: states %s, band %0d; %s", ft / 1e6, nn,
                    b_end, ring_freq(b_end, b_end == 0 ? -pre_v : pre_v) / 1e6, log_text(0), band, pr));
  endtask

  // A target 2 % past an end band's tie counts 62 or 63 (band 31) or 65 or
  // 66 (band 0): out of its reach. CAL_FAIL must come from CHECK, on that
  // band, with the loop never closed.
  task automatic lg_end_fail(input string name, input real ft, input int nn, input int b_end);
    bit got; int a0;
    a0 = assert_failures;
    cold(ft / nn, nn, -1);
    wait_state(CAL_FAIL, 2000, got);
    if (got) #(100 * tref_ps);
    check(got && st == CAL_FAIL && cal_fail && band == b_end && !log_has(0, CLOSE) && !log_has(0, LOCKING) &&
          assert_failures == a0, name,
          $sformatf("target %.1f MHz, N %0d, band %0d's tie at %.1f MHz: states %s, cal_fail %b, band %0d", ft / 1e6,
                    nn, b_end, ring_freq(b_end, b_end == 0 ? -pre_v : pre_v) / 1e6, log_text(0), cal_fail, band));
  endtask

  // ---------------------------------------------------------------- reference loss in a state
  // 16 losses of 2 us in state S, returning at phases k/16 of the grid,
  // chained in as few power-ups as the state allows. The watch must flag each
  // loss in which the divider ran; after each return the logic goes on
  // (LOCKED again within 300 cycles after a loss in LOCKED; CAL_FAIL held
  // after a loss in CAL_FAIL); after the last, LOCKED within 1500 cycles.
  task automatic lg_loss(input int S);
    int k, a0, bad, i0;
    bit got;
    string why, name;
    real ft_bad;
    name = {"ref_loss_", sname(S)};
    a0 = assert_failures; bad = 0; why = "";
    ft_bad = 1.08 * ring_freq(band_hi(), 0.8);
    for (k = 0; k < 16 && bad == 0; k++) begin
      // reach S
      if (k == 0 || S == BIAS || S == CLOSE) begin
        if (S == CAL_FAIL) cold(ft_bad / 16, 16, -1);
        else cold(FREF, 16, -1);
      end
      got = 1;
      if (S == FREEZE || S == RESTART) begin
        wait_state(LOCKED, 1500, got);
        if (got) begin
          #(1.0 * US);
          ref_stop(); ref_return(1.0 * US, 0.5);
          wait_state(S, 20, got);
        end
      end else if (S == APPLY) begin
        wait_state(LOCKED, 1500, got);
        if (got) begin reg_write(3'd0, 8'd16); wait_state(APPLY, 5, got); end
      end else if (S == LOCKED) begin
        wait_state(LOCKED, 1500, got);
        if (got) #(1.0 * US);
      end else begin
        wait_state(S, (S == CAL_FAIL) ? 2000 : 1500, got);
        if (got && S == SEARCH) #(1.0 * US);
      end
      if (!got || st != S) begin
        bad++; why = $sformatf("return phase %0d/16: state %s not reached (states %s)", k, sname(S), log_text(0));
        break;
      end
      // the loss
      ref_stop();
      #(2.0 * US);
      if (rstn_at_loss && !lor_in_loss) begin
        bad++; why = $sformatf("return phase %0d/16: the divider ran but the watch did not flag the loss", k);
      end
      ref_return(2.0 * US, k / 16.0);
      // after the return
      if (S == CAL_FAIL) begin
        #(100 * tref_ps);
        if (st != CAL_FAIL) begin bad++; why = $sformatf("return phase %0d/16: CAL_FAIL left for %s", k, sname(st)); end
      end else if (S == LOCKED) begin
        // the state stands still without the reference: it must leave LOCKED (FREEZE), then come back
        i0 = st_log.size();
        wait_state(FREEZE, 20, got);
        if (got) wait_state(LOCKED, 300, got);
        if (!got) begin bad++; why = $sformatf("return phase %0d/16: not FREEZE and LOCKED again within 320 cycles (states since the return %s)", k, log_text(i0)); end
      end else begin
        #(10 * tref_ps);   // out of FREEZE before the next wait
      end
    end
    if (bad == 0 && S != CAL_FAIL) begin
      wait_state(LOCKED, 1500, got);
      if (!got) begin bad++; why = $sformatf("not LOCKED within 1500 cycles after the last return (state %s)", sname(st)); end
    end
    if (assert_failures != a0 && bad == 0) why = $sformatf("%0d assertions failed", assert_failures - a0);
    check(bad == 0 && assert_failures == a0, name, why);
    $fflush();
  endtask

  // ---------------------------------------------------------------- 100 us locked, no false loss (R2)
  task automatic lg_no_false_loss;
    bit got; int a0, i0, l0;
    a0 = assert_failures;
    cold(FREF, 16, -1);
    wait_state(LOCKED, 1500, got);
    i0 = st_log.size(); l0 = lor_rises;
    if (got) #(100.0 * US);
    check(got && st_log.size() == i0 && lor_rises == l0 && locked && en && assert_failures == a0,
          "locked_100us_no_false_loss",
          $sformatf("LOCKED reached %b; then states %s, lor rose %0d times, locked %b, en %b",
                    got, log_text(i0), lor_rises - l0, locked, en));
  endtask

  // ---------------------------------------------------------------- the watch's aliasing
  // fb forced to r (the ring at 16 r, N = 16) from 20 to 170 MHz in 5 MHz
  // steps, in SEARCH (divider running): 1 us of healthy reference must raise
  // no flag, then 1 us with the reference stopped must raise one.
  task automatic lg_watch;
    int r, bad_h, bad_s, a0, l0, i0;
    bit got;
    string wh, ws;
    bad_h = 0; bad_s = 0; wh = ""; ws = ""; a0 = assert_failures;
    for (r = 20; r <= 170; r += 5) begin
      cold(FREF, 16, -1);
      a.ring.set_offset(0.0, 16.0 * r * 1e6);
      wait_state(SEARCH, 100, got);
      #(0.3 * US);
      l0 = lor_rises; i0 = st_log.size();
      #(1.0 * US);
      if (!got || lor_rises != l0 || log_has(i0, FREEZE)) begin
        bad_h++; wh = {wh, $sformatf(" %0d", r)};
      end
      ref_stop();
      l0 = lor_rises;
      #(1.0 * US);
      if (lor_rises == l0 || !lor) begin bad_s++; ws = {ws, $sformatf(" %0d", r)}; end
      in_loss = 0;
    end
    a.ring.set_offset(0.0, 0.0);
    check(bad_h == 0, "watch_healthy_ref_fb_20_170mhz", {"a flag (or no SEARCH) at fb MHz:", wh});
    check(bad_s == 0, "watch_stopped_ref_fb_20_170mhz", {"no flag at fb MHz:", ws});
  endtask

  // ---------------------------------------------------------------- N rewritten while locked (R4)
  task automatic lg_n_write(input int n0, input int n1);
    bit got; int a0, i0; real t_w; logic [7:0] rd; string pr, name;
    name = $sformatf("n_write_%0d_to_%0d", n0, n1);
    a0 = assert_failures;
    cold(FREF, n0, -1);
    wait_state(LOCKED, 1500, got);
    if (!got) begin check(0, name, $sformatf("no LOCKED at N = %0d before the write (states %s)", n0, log_text(0))); return; end
    #(1.0 * US);
    i0 = st_log.size(); t_w = $realtime;
    reg_write(3'd0, 8'(n1));
    #(4 * tref_ps);
    wait_state(LOCKED, 1500, got);
    #(150 * tref_ps);
    reg_read(3'd0, rd);
    pr = lock_problem(n1, t_w);
    check(got && pr == "" && log_has(i0, APPLY) && log_has(i0, SEARCH) && !log_has(i0, FREEZE) &&
          !log_has(i0, CAL_FAIL) && rd == n1 && assert_failures == a0, name,
          $sformatf("after the write: states %s; NDIV reads %0d; %s", log_text(i0), rd, pr));
  endtask

  // ---------------------------------------------------------------- band override on and off (R4)
  task automatic lg_override;
    bit got; int a0, i0, b0, bo, b; real t_w, ft; string pr;
    a0 = assert_failures;
    ft = 16 * FREF;
    cold(FREF, 16, -1);
    wait_state(LOCKED, 1500, got);
    if (!got) begin check(0, "override_on", "no LOCKED before the write"); check(0, "override_off", "not run"); return; end
    b0 = band;
    // another band whose window holds the target with 2 % to spare, else the same
    bo = b0;
    for (b = b0 - 1; b <= b0 + 1; b += 2)
      if (ring_has(b) && ring_freq(b, -0.8) <= 0.98 * ft && ring_freq(b, 0.8) >= 1.02 * ft) bo = b;
    #(1.0 * US);
    i0 = st_log.size(); t_w = $realtime;
    reg_write(3'd1, 8'(32 + bo));
    #(4 * tref_ps);
    wait_state(LOCKED, 1500, got);
    #(150 * tref_ps);
    pr = lock_problem(16, t_w);
    check(got && pr == "" && band == bo && log_has(i0, APPLY) && log_has(i0, CLOSE) && !log_has(i0, SEARCH) &&
          !log_has(i0, FREEZE) && assert_failures == a0, "override_on",
          $sformatf("override to band %0d (search had %0d): states %s, band %0d; %s", bo, b0, log_text(i0), band, pr));
    a0 = assert_failures;
    i0 = st_log.size(); t_w = $realtime;
    reg_write(3'd1, 8'd0);
    #(4 * tref_ps);
    wait_state(LOCKED, 1500, got);
    #(150 * tref_ps);
    pr = lock_problem(16, t_w);
    check(got && pr == "" && log_has(i0, APPLY) && log_has(i0, SEARCH) && !log_has(i0, FREEZE) &&
          assert_failures == a0, "override_off",
          $sformatf("states %s, band %0d; %s", log_text(i0), band, pr));
  endtask

  // ---------------------------------------------------------------- N = 17 refused (R4)
  task automatic lg_n17;
    bit got; int a0, i0; logic [7:0] rd, stt, stt2;
    a0 = assert_failures;
    cold(FREF, 16, -1);
    wait_state(LOCKED, 1500, got);
    if (!got) begin check(0, "n17_refused", "no LOCKED before the write"); return; end
    i0 = st_log.size();
    reg_write(3'd0, 8'd17);
    #(50 * tref_ps);
    reg_read(3'd0, rd);
    reg_read(3'd3, stt);
    reg_write(3'd3, 8'h80);
    reg_read(3'd3, stt2);
    check(rd == 16 && stt[7] && !stt2[7] && st_log.size() == i0 && st == LOCKED && assert_failures == a0,
          "n17_refused",
          $sformatf("NDIV reads %0d, n_err %b then %b after clearing, states since the write %s",
                    rd, stt[7], stt2[7], log_text(i0)));
  endtask

  // ---------------------------------------------------------------- a ring that stalls (R5)
  // The ring stops beyond |vctl| > 0.9 V (just past the window); the band
  // override holds a band four codes too slow, so the loop drives vctl past
  // it and fb stops. LOCKING must time out (400 cycles), try once more, and
  // end in CAL_FAIL; no stay in LOCKING may pass 410 cycles.
  integer stall_seen = 0;
  always @(a.ring.f) if (a.ring.f == 0 && a.ring.supplied && a.ring.running) stall_seen = stall_seen + 1;
  task automatic lg_stall;
    bit got; int a0, b0, s0;
    real lmax;
    a0 = assert_failures;
    b0 = band_near(16 * FREF) - 4;
    if (!ring_has(b0)) b0 = band_lo();
    cold(FREF, 16, b0);
    a.ring.set_stall(0.9);
    s0 = stall_seen;
    wait_state(CAL_FAIL, 1500, got);
    lmax = log_longest(0, LOCKING);
    a.ring.set_stall(ring_stall_v);
    check(got && stall_seen > s0 && lmax <= 410 && assert_failures == a0, "ring_stall",
          $sformatf("band %0d held: ring stalled %0d times, longest LOCKING %.0f cycles, states %s",
                    b0, stall_seen - s0, lmax, log_text(0)));
  endtask

  // +only=PREFIX runs the checks whose names start with it (a debugging aid)
  string only = "";
  function automatic bit want(input string nm);
    if (only == "") return 1;
    if (nm.len() < only.len()) return 0;
    return nm.substr(0, only.len() - 1) == only;
  endfunction

  task automatic case_logic;
    void'($value$plusargs("only=%s", only));
    if (want("cal_fail_above")) lg_cal_fail("cal_fail_above_band_top", 1.08 * ring_freq(band_hi(), 0.8), 16);
    if (want("cal_fail_below")) lg_cal_fail("cal_fail_below_band_bottom", ring_freq(band_lo(), -0.8) / 1.08, 10);
    if (want("end_top")) lg_end_lock("end_top_short_margin_locks", ring_freq(band_hi(), pre_v) / 1.015, 16, band_hi());
    if (want("end_bottom")) lg_end_lock("end_bottom_short_margin_locks", 1.015 * ring_freq(band_lo(), -pre_v), 10, band_lo());
    if (want("cal_fail_just_above")) lg_end_fail("cal_fail_just_above_band_top", 1.02 * ring_freq(band_hi(), pre_v), 16, band_hi());
    if (want("cal_fail_just_below")) lg_end_fail("cal_fail_just_below_band_bottom", ring_freq(band_lo(), -pre_v) / 1.02, 10, band_lo());
    foreach (S_LIST[i]) if (want({"ref_loss_", sname(S_LIST[i])})) lg_loss(S_LIST[i]);
    if (want("locked_100us")) lg_no_false_loss();
    if (want("watch")) lg_watch();
    if (want("n_write_10")) lg_n_write(10, 16);
    if (want("n_write_16")) lg_n_write(16, 10);
    if (want("n_write_15")) lg_n_write(15, 16);
    if (want("override")) lg_override();
    if (want("n17")) lg_n17();
    if (want("ring_stall")) lg_stall();
    power_down();
    $display("failures = %0d", check_failures + assert_failures);
  endtask
