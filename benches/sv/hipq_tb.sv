`timescale 1ps/1fs
// hipq_tb: the harness that closes HIPQ's loop around the real logic
// (hipq_ctrl, rtl/) with the real-number model of the analog top
// (hipq_analog_m, model/). One case a run:
//
//   vvp -n sim.vvp +fit=PATH +case=NAME [+n=N] [+phase=F] [+band=B] [+vctl=V]
//       [+pe_ns=P] [+df_ppm=D] [+fref_hz=F] [+trace=PATH] [+t0_ns=T] [+hold_ns=H]
//       [+seq=P@T,... +pre=P +t_end_ns=T]
//
//   coldstart  power-up with bias off, the logic from reset, N = n
//   relock     cold start, lock, 10 us without reference, return at phase F
//   step       no sequencing: band B, vctl V, ring offset D ppm, first fb
//              edge P ns after its ref edge, pump enabled on that edge;
//              writes `k t_ref_s fb_minus_ref_s` a reference cycle for 2 us
//   corner     the logic's cases that depend on the corner (every N, or N = n)
//   tie        no sequencing, en low, band B: pre 01, then 11 at T ns, 10 at
//              T + H, 01 at T + 2H, to T + 3H; or from vctl V under pre P, each
//              change of +seq at its time (ns), to +t_end_ns; writes `t_s vctl_v`
//              every 5 ns
//   logic      the logic's self-checking bench
// The cases are in benches/sv/hipq_cases.svh and benches/sv/hipq_logic.svh,
// included by their paths from the project's root (compile from there):
//   iverilog -g2012 -o sim.vvp -f model/model.f rtl/*.sv benches/sv/hipq_tb.sv
//
// It prints `name = value` lines, a `FAIL: text` line for each failed
// assertion or check, `assert_failures = K`, and ends with $finish. The
// definitions of every figure are in doc/model.md.
`default_nettype none
module hipq_tb;
  import hipq_fit_pkg::*;

  // ---------------------------------------------------------------- arguments
  string  fit_path, case_name, trace_path;
  integer n_arg = 16, band_arg = 16;
  real    phase_arg = 0.0, vctl_arg = 0.0, pe_ns = 1.0, df_ppm = 0.0, fref_hz = 50e6;
  real    t_us_arg = 2.0;     // the step case's length after the step (us)
  real    t0_ns = 100.0, hold_ns = 2000.0;   // the tie case's first change and hold

  // ---------------------------------------------------------------- pins
  real        vdd = 0.0, vss = 0.0;
  logic       ref_clk = 0;
  logic       por_n = 0;
  logic       reg_we = 0;
  logic [2:0] reg_addr = 3'd3;
  logic [7:0] reg_wdata = 8'd0;
  wire  [7:0] reg_rdata;
  wire        locked, lor, cal_fail;
  wire        c_bias_en, c_en, c_arm, c_s, c_rstn;
  wire  [1:0] c_pre, c_p;
  wire  [2:0] c_trim;
  wire  [4:0] c_band;
  // the step case drives the analog pins itself
  logic       use_ctrl = 1;
  logic       t_bias_en = 0, t_en = 0, t_arm = 0, t_s = 0, t_rstn = 0;
  logic [1:0] t_pre = 2'b00, t_p = 2'b11;
  logic [2:0] t_trim = 3'd2;
  logic [4:0] t_band = 5'd16;
  wire        bias_en = use_ctrl ? c_bias_en : t_bias_en;
  wire        en      = use_ctrl ? c_en      : t_en;
  wire        arm     = use_ctrl ? c_arm     : t_arm;
  wire  [1:0] pre     = use_ctrl ? c_pre     : t_pre;
  wire  [2:0] trim    = use_ctrl ? c_trim    : t_trim;
  wire  [4:0] band    = use_ctrl ? c_band    : t_band;
  wire  [1:0] p       = use_ctrl ? c_p       : t_p;
  wire        s       = use_ctrl ? c_s       : t_s;
  wire        rstn    = use_ctrl ? c_rstn    : t_rstn;
  wire        ok, wide, stuck, fb, ck0, ck90, ck180, ck270;

  hipq_analog_m a (
    .vdd_bias(vdd), .vdd_cp(vdd), .vdd_ring(vdd), .vdd_qbuf(vdd), .vdd_pfd(vdd), .vdd_div(vdd),
    .vss(vss), .ref_clk(ref_clk), .bias_en(bias_en), .en(en), .arm(arm), .pre(pre),
    .trim(trim), .band(band), .p(p), .s(s), .rstn(rstn), .ok(ok), .wide(wide),
    .stuck(stuck), .fb(fb), .ck0(ck0), .ck90(ck90), .ck180(ck180), .ck270(ck270));

  hipq_ctrl ctrl (
    .ref_clk(ref_clk), .fb(fb), .por_n(por_n), .ok(ok), .wide(wide), .stuck(stuck),
    .bias_en(c_bias_en), .en(c_en), .arm(c_arm), .pre(c_pre), .trim(c_trim), .band(c_band),
    .p(c_p), .s(c_s), .rstn(c_rstn), .reg_we(reg_we), .reg_addr(reg_addr),
    .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .locked(locked), .lor(lor),
    .cal_fail(cal_fail));

  // ---------------------------------------------------------------- states (STATUS[3:0])
  localparam int RESET = 0, BIAS = 1, SEARCH = 2, CHECK = 3, CLOSE = 4, LOCKING = 5,
                 LOCKED = 6, FREEZE = 7, RESTART = 8, CAL_FAIL = 9, APPLY = 10;
  function automatic string sname(input int st);
    case (st)
      RESET: return "RESET";     BIAS: return "BIAS";       SEARCH: return "SEARCH";
      CHECK: return "CHECK";     CLOSE: return "CLOSE";     LOCKING: return "LOCKING";
      LOCKED: return "LOCKED";   FREEZE: return "FREEZE";   RESTART: return "RESTART";
      CAL_FAIL: return "CAL_FAIL"; APPLY: return "APPLY";
      default: return $sformatf("ILLEGAL_%0d", st);
    endcase
  endfunction

  // ---------------------------------------------------------------- failures
  integer assert_failures = 0;   // assertions (every case)
  integer check_failures  = 0;   // named checks (corner and logic cases)
  bit     asserts_on = 0;

  task automatic assert_fail(input string msg);
    assert_failures = assert_failures + 1;
    $display("FAIL: assert t=%0.3f us: %s", $realtime * 1e-6, msg);
  endtask
  task automatic check(input bit good, input string name, input string why);
    if (good) $display("PASS %s", name);
    else begin check_failures = check_failures + 1; $display("FAIL: %s %s", name, why); end
    $fflush();
  endtask

  // ---------------------------------------------------------------- reference
  real     tref_ps = 20000.0;   // period
  real     ref_origin = 0.0;    // time of edge 0 of the present grid
  longint  ref_k = 0;           // next edge of the grid
  bit      ref_run = 0;
  integer  ref_gen = 0;
  longint  ref_cnt = 0;         // rising edges so far
  realtime t_ref_last = -1e15;

  always begin : refgen
    integer g;
    real t_next;
    wait (ref_run);
    g = ref_gen;
    t_next = ref_origin + ref_k * tref_ps;
    if (t_next > $realtime) #(t_next - $realtime);
    if (ref_run && g == ref_gen) begin
      ref_clk = 1; ref_k = ref_k + 1;
      #(0.5 * tref_ps);
      ref_clk = 0;
    end
  end
  always @(posedge ref_clk) begin ref_cnt = ref_cnt + 1; t_ref_last = $realtime; end

  // start (or restart) the reference at fhz with its first edge at t_first
  task automatic ref_start(input real fhz, input real t_first);
    ref_gen = ref_gen + 1;
    tref_ps = 1e12 / fhz; ref_origin = t_first; ref_k = 0; ref_run = 1;
  endtask

  // ---------------------------------------------------------------- phase error at the PFD
  // Each ref edge is paired with the fb edge within half a reference period of
  // it, on either side: e = t_fb - t_ref. A ref edge with none is invalid.
  real     q_t[$];     // ref edge time (ps)
  real     q_e[$];     // fb - ref (ps)
  bit      q_v[$];     // paired
  realtime t_fb_last = -1e15;
  bit      ref_open = 0, fb_open = 0;
  realtime t_ref_open;

  always @(posedge ref_clk) begin
    if (ref_open) begin q_t.push_back(t_ref_open); q_e.push_back(0.0); q_v.push_back(0); end
    ref_open = 1; t_ref_open = $realtime;
    if (fb_open && $realtime - t_fb_last < 0.5 * tref_ps) begin
      q_t.push_back($realtime); q_e.push_back(t_fb_last - $realtime); q_v.push_back(1);
      ref_open = 0; fb_open = 0;
    end
  end
  always @(posedge fb) begin
    if (ref_open && $realtime - t_ref_open < 0.5 * tref_ps) begin
      q_t.push_back(t_ref_open); q_e.push_back($realtime - t_ref_open); q_v.push_back(1);
      ref_open = 0; fb_open = 0;
    end else begin
      fb_open = 1; t_fb_last = $realtime;
    end
  end
  task automatic pe_clear; q_t.delete(); q_e.delete(); q_v.delete(); ref_open = 0; fb_open = 0; endtask

  // settled value: mean of the last 20 paired cycles (ps); 1e9 when fewer
  function automatic real pe_settled();
    int i, n; real sum;
    n = 0; sum = 0;
    for (i = q_t.size() - 1; i >= 0 && n < 20; i--) begin
      if (!q_v[i]) return 1e9;
      sum += q_e[i]; n++;
    end
    return n == 20 ? sum / 20 : 1e9;
  endfunction

  // The final stretch: the first cycle from which, to the end of the record,
  // every cycle with a ref edge at or after t_from is paired and within
  // +-30 ps of the settled value. Returns its index, or -1 when the stretch
  // holds fewer than 20 cycles.
  function automatic int pe_stretch(input real t_from);
    int i, first; real sv;
    sv = pe_settled();
    if (sv > 1e8) return -1;
    first = q_t.size();
    for (i = q_t.size() - 1; i >= 0 && q_t[i] >= t_from; i--) begin
      if (!q_v[i] || q_e[i] - sv > 30.0 || q_e[i] - sv < -30.0) break;
      first = i;
    end
    return (q_t.size() - first >= 20) ? first : -1;
  endfunction

  // drift of fb - ref over the last 20 cycles (ps): last minus first
  function automatic real pe_drift();
    int n;
    n = q_t.size();
    if (n < 20) return 0;
    return q_e[n-1] - q_e[n-20];
  endfunction

  // ---------------------------------------------------------------- state monitor and assertions
  int  st = RESET, st_prev = RESET;
  bit  show_states = 0;  // +states: print each state entered (a debugging aid)
  bit  st_visible = 1;   // STATUS addressed (reg_addr = 3)
  int  st_log[$];        // states entered in the present run
  real st_tlog[$];       // and when

  function automatic bit legal(input int from, input int to);
    if (to == from) return 1;
    case (from)
      RESET:    return to == BIAS;
      BIAS:     return to == SEARCH || to == CLOSE || to == CAL_FAIL;
      SEARCH:   return to == CHECK || to == FREEZE || to == APPLY;
      CHECK:    return to == CLOSE || to == CAL_FAIL || to == FREEZE || to == APPLY;
      CLOSE:    return to == LOCKING || to == FREEZE || to == APPLY;
      LOCKING:  return to == LOCKED || to == SEARCH || to == CLOSE || to == CAL_FAIL ||
                       to == FREEZE || to == APPLY;
      LOCKED:   return to == RESTART || to == FREEZE || to == APPLY;
      FREEZE:   return to == RESTART || to == SEARCH || to == CLOSE || to == APPLY;
      RESTART:  return to == CLOSE || to == FREEZE || to == APPLY;
      CAL_FAIL: return to == APPLY;
      APPLY:    return to == SEARCH || to == CLOSE;
      default:  return 0;
    endcase
  endfunction

  always @(reg_rdata or reg_addr or por_n) begin
    #0.001;   // 1 fs: reg_rdata follows reg_addr through the logic's read mux
    if (!por_n) begin st = RESET; st_prev = RESET; end
    else if (reg_addr == 3'd3 && use_ctrl) begin
      st = reg_rdata[3:0];
      if (st != st_prev) begin
        if (asserts_on && !legal(st_prev, st))
          assert_fail($sformatf("illegal transition %s -> %s", sname(st_prev), sname(st)));
        st_log.push_back(st); st_tlog.push_back($realtime);
        if (show_states) begin $display("# %0.3f us: %s", $realtime / 1e6, sname(st)); $fflush(); end
        st_prev = st;
      end
    end
  end

  // the last few states entered, with their times (for failure messages)
  function automatic string last_states(input int n);
    int i; string t;
    t = "";
    for (i = (st_log.size() > n ? st_log.size() - n : 0); i < st_log.size(); i++)
      t = {t, $sformatf(" %s@%.3f", sname(st_log[i]), st_tlog[i] / 1e6)};
    return t;
  endfunction

  // en and rstn rise on one ref edge (the PFD's first pair of edges belongs together)
  longint rstn_rise_k = -1;
  always @(posedge rstn) rstn_rise_k = ref_cnt;
  always @(posedge en) if (asserts_on && use_ctrl && por_n)
    if (!(rstn_rise_k == ref_cnt && $realtime - t_ref_last < 1000.0))
      assert_fail($sformatf("en rose on ref edge %0d in %s, rstn last rose on edge %0d (states %s)", ref_cnt,
                            sname(st), rstn_rise_k, last_states(8)));

  // no pump activity (up or dn current) in FREEZE
  always @(a.cp.up_on or a.cp.dn_on or st)
    if (asserts_on && st == FREEZE && (a.cp.up_on || a.cp.dn_on))
      assert_fail("pump current in FREEZE");

  // band code and filter held through a reference loss (the bench's ref_stop/ref_return)
  bit      in_loss = 0;
  logic [4:0] band_at_loss;
  bit      en_fell_in_loss = 0;
  real     vq_at_freeze;
  logic [1:0] pre_at_loss;
  bit      rstn_at_loss = 0, lor_in_loss = 0;
  integer  lor_rises = 0;
  always @(posedge lor) begin lor_rises = lor_rises + 1; if (in_loss) lor_in_loss = 1; end
  always @(band) if (asserts_on && in_loss && band !== band_at_loss)
    assert_fail($sformatf("band changed from %0d to %0d during a reference loss", band_at_loss, band));
  always @(negedge en) if (in_loss && !en_fell_in_loss) begin
    en_fell_in_loss = 1; vq_at_freeze = a.lf.vq();
  end

  real     t_return = 0;   // the first returning edge of the last ref_return

  task automatic ref_stop;
    @(negedge ref_clk);
    ref_run = 0; ref_gen = ref_gen + 1;
    in_loss = 1; band_at_loss = band; pre_at_loss = pre;
    rstn_at_loss = rstn; lor_in_loss = 0;
    en_fell_in_loss = !en; vq_at_freeze = a.lf.vq();
  endtask

  // return at phase F of the grid that stopped, about `loss` ps after its last
  // edge (later by whole periods when that time has passed)
  task automatic ref_return(input real loss, input real phase);
    real t_first, dv;
    t_first = t_ref_last + ($rtoi(loss / tref_ps) + phase) * tref_ps;
    while (t_first < $realtime + 2.0) t_first = t_first + tref_ps;   // never in the past
    #(t_first - $realtime - 1.0);
    if (asserts_on && use_ctrl) begin
      if (!en_fell_in_loss) assert_fail("en stayed high through a reference loss");
      else if (pre_at_loss != 2'b00 || pre != 2'b00) begin
        // the preset ladder holds the filter: it must hold the same preset
        if (pre !== pre_at_loss)
          assert_fail($sformatf("pre changed from %b to %b during a reference loss", pre_at_loss, pre));
      end else begin
        dv = a.lf.vq() - vq_at_freeze;
        if (dv > 0.5e-3 || dv < -0.5e-3)
          assert_fail($sformatf("filter moved %.3f mV in hold during a reference loss", dv * 1e3));
      end
    end
    in_loss = 0;
    t_return = t_first;
    ref_origin = t_first; ref_k = 0; ref_gen = ref_gen + 1; ref_run = 1;
    #1.0;
  endtask

  // ---------------------------------------------------------------- pump pulses (R3)
  // the first pulse of up or dn with en high after arm_pulse: its longer output
  bit      pulse_armed = 0, pulse_done = 0;
  real     pulse_len = 0;
  realtime t_p_rise;
  always @(posedge a.pfd.p) t_p_rise = $realtime;
  always @(negedge a.pfd.p) if (pulse_armed && en) begin
    pulse_len = $realtime - t_p_rise;   // from the earlier of up and dn rising to both low
    pulse_armed = 0; pulse_done = 1;
  end

  // ---------------------------------------------------------------- chip-level tasks
  realtime t_pu;   // power-up time

  // supplies off, logic in reset, phase record cleared
  task automatic power_down;
    asserts_on = 0;
    por_n = 0; ref_run = 0; ref_gen = ref_gen + 1; in_loss = 0;
    a.ring.set_offset(0.0, 0.0);
    vdd = 0.0;
    #20000;
  endtask

  // power-up with bias off: supplies on, por_n released 20 ns later, the reference at fhz
  task automatic power_up(input real fhz);
    pe_clear(); st_log.delete(); st_tlog.delete();
    ref_start(fhz, $realtime + 1000.0);
    vdd = fit_vdd;
    t_pu = $realtime;
    a.lf.set_vctl(0.0);
    #20000;
    por_n = 1;
    asserts_on = 1;
  endtask

  task automatic reg_write(input logic [2:0] addr, input logic [7:0] data);
    st_visible = 0;
    @(negedge ref_clk);
    reg_addr = addr; reg_wdata = data; reg_we = 1;
    @(posedge ref_clk);
    #1.0;
    reg_we = 0; reg_addr = 3'd3;
    st_visible = 1;
  endtask

  task automatic reg_read(input logic [2:0] addr, output logic [7:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #1.0;
    data = reg_rdata;
    reg_addr = 3'd3;
  endtask

  // wait for the state, at most `cycles` reference periods; 1 when reached
  task automatic wait_state(input int want, input real cycles, output bit got);
    realtime t_end;
    t_end = $realtime + cycles * tref_ps;
    got = 0;
    while (!got && $realtime < t_end) begin
      if (st == want) got = 1;
      else #(tref_ps);
    end
  endtask

  // power-up at fhz with N (written in BIAS, before the search), optional band override
  task automatic cold(input real fhz, input int nn, input int ovr_band);
    bit got;
    power_down();
    power_up(fhz);
    wait_state(BIAS, 20, got);   // the registers leave reset with the sequencer
    if (!got) assert_fail("no BIAS within 20 reference cycles of por_n");
    if (nn != 16) reg_write(3'd0, 8'(nn));
    if (ovr_band >= 0) reg_write(3'd1, 8'(32 + ovr_band));
  endtask

  // ---------------------------------------------------------------- reports
  function automatic real f_ring(); return a.ring.f; endfunction

`include "benches/sv/hipq_cases.svh"
`include "benches/sv/hipq_logic.svh"

  // ---------------------------------------------------------------- main
  initial begin
    if (!$value$plusargs("fit=%s", fit_path)) $fatal(1, "no +fit=PATH");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case=NAME");
    void'($value$plusargs("n=%d", n_arg));
    void'($value$plusargs("phase=%f", phase_arg));
    void'($value$plusargs("band=%d", band_arg));
    void'($value$plusargs("vctl=%f", vctl_arg));
    void'($value$plusargs("pe_ns=%f", pe_ns));
    void'($value$plusargs("df_ppm=%f", df_ppm));
    void'($value$plusargs("fref_hz=%f", fref_hz));
    void'($value$plusargs("t_us=%f", t_us_arg));
    void'($value$plusargs("t0_ns=%f", t0_ns));
    void'($value$plusargs("hold_ns=%f", hold_ns));
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    show_states = $test$plusargs("states");
    fit_load(fit_path);
    if (n_arg < 10 || n_arg > 16) $fatal(1, "+n=%0d outside 10..16", n_arg);
    $display("# fit corner %s", fit_corner);
    if      (case_name == "coldstart") case_coldstart();
    else if (case_name == "relock")    case_relock();
    else if (case_name == "step")      case_step();
    else if (case_name == "corner")    case_corner();
    else if (case_name == "tie")       case_tie();
    else if (case_name == "logic")     case_logic();
    else $fatal(1, "unknown +case=%s", case_name);
    $display("assert_failures = %0d", assert_failures);
    $finish;
  end
endmodule
`default_nettype wire
