// hipq_cases.svh: the harness's cases coldstart, relock, step, corner and tie
// (included in hipq_tb). Definitions of every figure: doc/model.md.

  // ---------------------------------------------------------------- common figures
  localparam real US = 1e6;   // ps in a microsecond

  // lock time from t0 (us): the 20th cycle of the final stretch, 999 without one
  function automatic real lock_time_us(input real t0);
    int i;
    i = pe_stretch(t0);
    return i < 0 ? 999.0 : (q_t[i + 19] - t0) / US;
  endfunction

  task automatic print_lock_state(input string pfx);
    real sv;
    sv = pe_settled();
    $display("%s_band = %0d", pfx, band);
    $display("%s_final_state = %0d", pfx, st);
    $display("# %s final state %s", pfx, sname(st));
    $display("%s_locked = %0d", pfx, locked);
    $display("%s_vctl_v = %.4f", pfx, a.lf.vctl);
    $display("%s_f_ring_mhz = %.4f", pfx, f_ring() / 1e6);
    $display("%s_offset_ps = %.2f", pfx, sv > 1e8 ? 999.0 : sv);
    $display("%s_drift_ps = %.2f", pfx, pe_drift());
  endtask

  // ---------------------------------------------------------------- coldstart
  // From power-up (bias off, logic from reset, N = n) for 30 us.
  task automatic case_coldstart;
    real tl;
    cold(fref_hz, n_arg, -1);
    #(t_pu + 30.0 * US - $realtime);
    tl = lock_time_us(t_pu);
    $display("coldstart_us = %.3f", tl);
    print_lock_state("coldstart");
  endtask

  // ---------------------------------------------------------------- relock
  // Cold start, LOCKED, 3 us more, reference stopped 10 us (codes held through
  // FREEZE), returning at phase F of its grid; 10 us after the return.
  task automatic case_relock;
    bit got;
    real t_ret, rl, t_ring;
    cold(fref_hz, n_arg, -1);
    wait_state(LOCKED, 1500, got);
    if (!got) begin
      $display("FAIL: relock: no LOCKED within 1500 reference cycles of power-up (state %s)", sname(st));
      assert_failures = assert_failures + 1;
      $display("relock_us = 999");
      $display("first_pulse_ns = 999");
      return;
    end
    #(3.0 * US);
    ref_stop();
    ref_return(10.0 * US, phase_arg);
    t_ret = t_return;
    pulse_armed = 1; pulse_done = 0;
    #(10.0 * US);
    rl = (pe_stretch(t_ret) < 0) ? 999.0 : (q_t[pe_stretch(t_ret)] - t_ret) / US;
    $display("relock_us = %.3f", rl);
    $display("first_pulse_ns = %.3f", pulse_done ? pulse_len / 1000.0 : 999.0);
    t_ring = 1e12 / (n_arg * 1e12 / tref_ps);   // ring period at lock, ps
    if (!pulse_done || pulse_len >= 2.0 * t_ring) begin
      $display("FAIL: relock: first pump pulse after the restart %.3f ns, not under two ring periods (%.3f ns)",
               pulse_done ? pulse_len / 1000.0 : 999.0, 2.0 * t_ring / 1000.0);
      assert_failures = assert_failures + 1;
    end
    print_lock_state("relock");
  endtask

  // ---------------------------------------------------------------- step
  // No sequencing: the bench drives the analog pins. Band B, the filter
  // settled at vctl V, the ring D ppm off its table; the divider released so
  // that its first fb edge comes P ns after a ref edge (ring edges counted at
  // the ring's constant start frequency), the pump enabled 0.1 ns before the
  // earlier of the two edges. Trace: one line a reference cycle for +t_us
  // (default 2 us),
  //   k  t_ref_s (from that ref edge)  fb_minus_ref_s
  task automatic case_step;
    real f0, t_e, t_fb, t_r0, t_rel, t_enable, tp;
    longint m0;
    int fd, i, k;
    use_ctrl = 0;
    asserts_on = 0;
    t_band = band_arg[4:0]; t_trim = 3'd2; t_pre = 2'b00;
    t_p = 2'(n_arg / 2 - 5); t_s = n_arg % 2;
    t_bias_en = 1; t_en = 0; t_rstn = 0;
    a.ring.set_offset(df_ppm, 0.0);
    vdd = fit_vdd;
    t_pu = $realtime;
    a.lf.set_vctl(vctl_arg);
    #1.0;
    f0 = a.ring.f;
    tp = 1e12 / f0;                                  // ring period, ps
    // ip rises at t_pu + m tp; fb at edge m0 + div delay
    m0 = $rtoi(1.5 * US / tp) + 1;
    t_e = t_pu + m0 * tp;
    t_fb = t_e + div_delay_s * 1e12;
    t_r0 = t_fb - pe_ns * 1000.0;
    t_rel = t_pu + (m0 - n_arg + 0.5) * tp;           // first count edge: m0 - N + 1
    t_enable = (t_r0 < t_fb ? t_r0 : t_fb) - 100.0;
    // the reference's grid puts an edge at t_r0; its first edge comes after now
    ref_start(fref_hz, t_r0 - ($rtoi((t_r0 - $realtime) * fref_hz * 1e-12) - 1) * (1e12 / fref_hz));
    #(t_rel - $realtime);
    t_rstn = 1;
    #(t_enable - $realtime);
    t_en = 1;
    #(t_r0 + t_us_arg * US + tref_ps - $realtime);
    $display("step_f0_hz = %.1f", f0);
    $display("step_band = %0d", band_arg);
    $display("step_vctl_v = %.4f", vctl_arg);
    k = 0;
    if (trace_path != "") begin
      fd = $fopen(trace_path, "w");
      if (fd == 0) $fatal(1, "cannot write %s", trace_path);
    end
    for (i = 0; i < q_t.size(); i++) if (q_t[i] > t_r0 - 1.0 && q_t[i] <= t_r0 + t_us_arg * US + 1.0) begin
      if (k == 0) $display("step_pe_first_ps = %.2f", q_v[i] ? q_e[i] : 999999.0);
      if (trace_path != "") begin
        if (q_v[i]) $fdisplay(fd, "%0d %.6e %.6e", k, (q_t[i] - t_r0) * 1e-12, q_e[i] * 1e-12);
        else        $fdisplay(fd, "%0d %.6e nan", k, (q_t[i] - t_r0) * 1e-12);
      end
      k++;
    end
    if (trace_path != "") $fclose(fd);
    $display("step_cycles = %0d", k);
    $display("step_pe_last_ps = %.2f", q_v[q_v.size()-1] ? q_e[q_e.size()-1] : 999999.0);
    $display("step_vctl_end_v = %.5f", a.lf.vctl);
  endtask

  // ---------------------------------------------------------------- corner
  // One calibration run at target frequency ft (reference ft / N), with a
  // band override when ovr >= 0: LOCKED within 1500 reference cycles of
  // power-up, then 150 cycles more, in which the phase error must hold a final
  // stretch of 20 cycles and the ring must sit within 0.1 % of N x fref.
  task automatic cal_run(input string name, input real ft, input int nn, input int ovr);
    bit got;
    real fr, tl;
    int a0;
    a0 = assert_failures;
    cold(ft / nn, nn, ovr);
    wait_state(LOCKED, 1500, got);
    if (!got) begin
      check(0, name, $sformatf("target %.2f MHz (fref %.3f MHz, N %0d): no LOCKED within 1500 reference cycles; state %s, band %0d, vctl %.3f V",
            ft / 1e6, ft / nn / 1e6, nn, sname(st), band, a.lf.vctl));
      return;
    end
    tl = ($realtime - t_pu) / US;
    #(150 * tref_ps);
    fr = f_ring();
    if (pe_stretch(t_pu) < 0)
      check(0, name, $sformatf("target %.2f MHz: LOCKED at %.2f us but the phase error never held +-30 ps for 20 cycles (band %0d, vctl %.3f V)",
            ft / 1e6, tl, band, a.lf.vctl));
    else if (fr < 0.999 * ft || fr > 1.001 * ft)
      check(0, name, $sformatf("target %.2f MHz: ring at %.3f MHz", ft / 1e6, fr / 1e6));
    else if (assert_failures != a0)
      check(0, name, "assertion failed during the run");
    else
      check(1, name, "");
    $display("# %s: target %.2f MHz, LOCKED at %.2f us (%.0f ref cycles), band %0d, vctl %.3f V, offset %.1f ps",
             name, ft / 1e6, tl, tl * US / tref_ps, band, a.lf.vctl, pe_settled());
  endtask

  // the band a centred target would use: the nearest centre to ft
  function automatic int band_near(input real ft);
    int b, best; real d, dbest;
    best = -1; dbest = 1e30;
    for (b = 0; b < 32; b++) if (ring_has(b)) begin
      d = ring_freq(b, 0.0) - ft; if (d < 0) d = -d;
      if (d < dbest) begin dbest = d; best = b; end
    end
    return best;
  endfunction

  // the corner's targets at one N
  task automatic corner_targets(input int nn);
    int b, lo, hi, k;
    int picks[3];
    real ft;
    lo = -1; hi = -1;
    for (b = 0; b < 32; b++) if (ring_has(b)) begin if (lo < 0) lo = b; hi = b; end
    // targets between bands (R1): midway between two centres, and just under the upper centre
    picks[0] = lo + 2; picks[1] = (lo + hi) / 2; picks[2] = hi - 3;
    for (k = 0; k < 3; k++) begin
      b = picks[k];
      if (ring_has(b) && ring_has(b + 1)) begin
        ft = $sqrt(ring_freq(b, 0.0) * ring_freq(b + 1, 0.0));
        cal_run($sformatf("corner_n%0d_between_%0d_%0d_mid", nn, b, b + 1), ft, nn, -1);
        ft = 0.997 * ring_freq(b + 1, 0.0);
        cal_run($sformatf("corner_n%0d_between_%0d_%0d_high", nn, b, b + 1), ft, nn, -1);
      end
    end
    // the ends of the range: 2.5 % inside band lo's bottom and band hi's top
    cal_run($sformatf("corner_n%0d_band%0d_low_end", nn, lo), 1.025 * ring_freq(lo, -0.8), nn, -1);
    cal_run($sformatf("corner_n%0d_band%0d_top", nn, hi), ring_freq(hi, 0.8) / 1.025, nn, -1);
    // the fitted leak and offset reaching LOCKED (L2): the override holds the
    // band nearest the corner's target while the target sits at +-0.7 V in it
    b = band_near(nn * fref_hz);
    cal_run($sformatf("corner_n%0d_leak_b%0d_plus", nn, b), ring_freq(b, 0.7), nn, b);
    cal_run($sformatf("corner_n%0d_leak_b%0d_minus", nn, b), ring_freq(b, -0.7), nn, b);
  endtask

  // With +n=N: a cold start and the targets at N. Without: cold starts at
  // every N from 10 to 16, and the targets at N = 10 and 16.
  task automatic case_corner;
    int nn;
    if ($test$plusargs("n=")) begin
      cal_run($sformatf("corner_n%0d_cold", n_arg), n_arg * fref_hz, n_arg, -1);
      corner_targets(n_arg);
    end else begin
      for (nn = 10; nn <= 16; nn++) cal_run($sformatf("corner_n%0d_cold", nn), nn * fref_hz, nn, -1);
      corner_targets(10);
      corner_targets(16);
    end
    $display("logic_failures = %0d", check_failures + assert_failures);
  endtask

  // ---------------------------------------------------------------- tie
  // No sequencing, en low, band B (+band), which must be in the fit. Without
  // +seq, the fit's sequence (hipq.tie.SEQUENCE): the filter settled at
  // vctl = 0 under pre 01; 11 at t0_ns, 10 at t0_ns + hold_ns, 01 at t0_ns +
  // 2 hold_ns, to t0_ns + 3 hold_ns. With +seq=P@T,P@T,... (each change of
  // pre, its time in ns, rising), +pre=P, +vctl=V and +t_end_ns=T, another
  // (hipq.tie.CHECK_RUN): the filter settled at vctl V under pre P, then each
  // change at its time, to T. Trace: `t_s vctl_v` every 5 ns, time from the
  // start, vctl as the ring reads it.
  logic [1:0] tie_pres[$];
  real        tie_times[$];

  function automatic logic [1:0] pre_code(input string p);
    if (p == "00") return 2'b00;
    if (p == "01") return 2'b01;
    if (p == "10") return 2'b10;
    if (p == "11") return 2'b11;
    $fatal(1, "pre '%s' is not 00, 01, 10 or 11", p);
  endfunction

  // a time in ns: digits and one point, nothing else
  function automatic real ns_value(input string x);
    int i, dots;
    dots = 0;
    if (x.len() == 0) $fatal(1, "+seq: a change without its time");
    for (i = 0; i < x.len(); i++)
      if (x[i] == ".") dots++;
      else if (x[i] < "0" || x[i] > "9") $fatal(1, "+seq: time '%s' is not a number of ns", x);
    if (dots > 1) $fatal(1, "+seq: time '%s' is not a number of ns", x);
    return x.atoreal();
  endfunction

  // +seq=P@T,P@T,... into tie_pres and tie_times (ns, rising, after 0)
  task automatic parse_seq(input string s);
    int i, j, k;
    string item, t;
    j = 0;
    for (i = 0; i <= s.len(); i++) if (i == s.len() || s[i] == ",") begin
      item = "";
      if (i > j) item = s.substr(j, i - 1);
      k = 0;
      while (k < item.len() && item[k] != "@") k++;
      if (k == 0 || k + 1 >= item.len()) $fatal(1, "+seq: '%s' is not PRE@T_NS", item);
      tie_pres.push_back(pre_code(item.substr(0, k - 1)));
      t = item.substr(k + 1, item.len() - 1);
      tie_times.push_back(ns_value(t));
      if (tie_times[$] <= (tie_times.size() > 1 ? tie_times[tie_times.size() - 2] : 0.0))
        $fatal(1, "+seq: the times must rise from 0: %s", s);
      j = i + 1;
    end
  endtask

  task automatic case_tie;
    int fd, k;
    real t_end;
    string seq, p0;
    use_ctrl = 0;
    asserts_on = 0;
    if ($value$plusargs("seq=%s", seq)) begin
      parse_seq(seq);
      if (!$value$plusargs("pre=%s", p0)) $fatal(1, "+seq needs +pre=P, the pre it starts under");
      if (!$value$plusargs("t_end_ns=%f", t_end)) $fatal(1, "+seq needs +t_end_ns=T");
      if (t_end <= tie_times[$]) $fatal(1, "+t_end_ns=%.3f is not after the last change", t_end);
      t_pre = pre_code(p0);
      t_end = 1000.0 * t_end;
    end else begin
      tie_pres = '{2'b11, 2'b10, 2'b01};
      tie_times = '{t0_ns, t0_ns + hold_ns, t0_ns + 2.0 * hold_ns};
      t_pre = 2'b01;
      t_end = 1000.0 * (t0_ns + 3.0 * hold_ns);
    end
    t_band = band_arg[4:0]; t_trim = 3'd2; t_en = 0; t_rstn = 0; t_bias_en = 1;
    vdd = fit_vdd;
    t_pu = $realtime;
    a.lf.set_vctl(vctl_arg);
    if (trace_path == "") $fatal(1, "the tie case needs +trace=PATH");
    fd = $fopen(trace_path, "w");
    if (fd == 0) $fatal(1, "cannot write %s", trace_path);
    fork
      for (int i = 0; i < tie_times.size(); i++) begin
        #(t_pu + 1000.0 * tie_times[i] - $realtime);
        t_pre = tie_pres[i];
      end
      for (k = 0; 5000.0 * k <= t_end; k++) begin
        #(t_pu + 5000.0 * k - $realtime);
        #0.001;                        // after the tie's own update at this time
        $fdisplay(fd, "%.6e %.7e", 5e-9 * k, a.lf.vctl);
      end
    join
    $fclose(fd);
    $display("tie_vctl_end_v = %.5f", a.lf.vctl);
    $display("tie_pre_v = %.5f", pre_v);
  endtask
