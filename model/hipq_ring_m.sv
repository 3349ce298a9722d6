`timescale 1ps/1fs
// hipq_ring_m: real-number model of hipq_ring (vdda vss vcp vcn band[4:0] ip in qp qn).
//   f = F_band(vctl) (1 + df_ppm 1e-6),  vctl = vcp - vcn
// F_band is the fitted table of the band at the corner: linear between its
// window points, extrapolated from the end segments; its local slope is
// hipq_fit_pkg::ring_kvco. The phase, in cycles, is the integral of f:
//   phi(t) = phi(t0) + f (t - t0)       (f constant between events)
// and an output edge falls at each quarter cycle: ip rises at phi = k,
// qp at k + 1/4, in at k + 1/2, qn at k + 3/4 (ip leads qp by a quarter).
// f is re-read at every change of vctl, band or supply, and the next edge
// rescheduled from the phase reached. The ring stops (f = 0, outputs held)
// without supply, where the table gives f <= 0, and beyond |vctl| >
// ring_stall_v when the fit sets one (a ring that stalls near a rail).
module hipq_ring_m import hipq_fit_pkg::*; (
  input  real        vdda,
  input  real        vss,
  input  real        vcp,
  input  real        vcn,
  input  logic [4:0] band,
  output logic       ip = 0,
  output logic       in = 1,
  output logic       qp = 0,
  output logic       qn = 1
);
  real     df_ppm = 0.0;     // start frequency error against the table (the step case sets it)
  real     f_force_hz = 0.0; // bench hook: run at this frequency when > 0 (the watch's sweep)
  real     f = 0.0;          // present frequency, Hz
  real     phi = 0.0;        // phase, cycles since the ring started
  longint  kq = 0;           // quarter edges emitted
  real     t0 = 0;           // time of phi, ps, unrounded (edges land on the 1 fs grid,
                             // their phase reference does not, so rounding never accumulates)
  real     t_due = 0;        // unrounded time of the edge scheduled
  integer  e_gen = 0, e_due = 0;
  bit      running = 0;
  real     vdd_fit = 1e9;
  wire     supplied = (vdda - vss) > 0.5 * vdd_fit;

  // the fit's table, copied once (a package variable read costs a VPI call in Icarus)
  real     tv[0:NB-1][0:NP-1], tf[0:NB-1][0:NP-1];
  int      tn[0:NB-1];
  real     stall_v = 0.0;
  initial begin : take_fit
    int b, k;
    wait (fit_loaded);
    for (b = 0; b < NB; b++) begin
      tn[b] = ring_n[b];
      for (k = 0; k < NP; k++) begin tv[b][k] = ring_v[b][k]; tf[b][k] = ring_f[b][k]; end
    end
    stall_v = ring_stall_v;
    vdd_fit = fit_vdd;
  end

  function real freq_now();
    real v, fr;
    int b, k;
    v = vcp - vcn;
    if (!supplied) return 0.0;
    if (f_force_hz > 0) return f_force_hz;
    if (stall_v > 0 && (v > stall_v || v < -stall_v)) return 0.0;
    b = band;
    if (tn[b] < 2) $fatal(1, "model: band %0d is not in the fit", b);
    k = 0;
    while (k < tn[b] - 2 && v > tv[b][k+1]) k++;
    fr = tf[b][k] + (v - tv[b][k]) * (tf[b][k+1] - tf[b][k]) / (tv[b][k+1] - tv[b][k]);
    fr = fr * (1.0 + 1e-6 * df_ppm);
    return fr > 0 ? fr : 0.0;
  endfunction

  // the phase reached now, the new frequency, and the next quarter edge
  task retime;
    real fn, dt;
    if (vdd_fit > 1e8) return;
    if (!supplied) begin
      running = 0; f = 0; phi = 0; kq = 0; e_gen = e_gen + 1;
      ip = 0; qp = 0; in = 1; qn = 1;
      return;
    end
    if (!running) begin running = 1; phi = 0; kq = 0; t0 = $realtime; end
    phi = phi + f * ($realtime - t0) * 1e-12;
    t0 = $realtime;   // exact: the present time
    fn = freq_now();
    f = fn;
    e_gen = e_gen + 1;
    if (f > 0) begin
      t_due = t0 + ((kq + 1) / 4.0 - phi) / f * 1e12;
      dt = t_due - $realtime;
      if (dt < 0) dt = 0;
      e_due <= #(dt) e_gen;
    end
  endtask

  // #0: vcp and vcn arrive in one time step; one retime for both
  always @(vcp or vcn or band or supplied) begin #0; retime; end

  // a quarter edge: set the phase exactly, drive the outputs, schedule the next
  always @(e_due) if (e_due == e_gen && running) begin
    kq = kq + 1;
    phi = kq / 4.0;
    t0 = t_due;       // the edge's exact time; $realtime is it rounded to 1 fs
    case (kq % 4)
      0: begin ip = 1; in = 0; end
      1: begin qp = 1; qn = 0; end
      2: begin ip = 0; in = 1; end
      3: begin qp = 0; qn = 1; end
    endcase
    f = freq_now();
    e_gen = e_gen + 1;
    if (f > 0) begin
      t_due = t0 + 0.25 / f * 1e12;
      e_due <= #(t_due - $realtime) e_gen;
    end
  end

  // a bench's change of df_ppm or f_force_hz takes effect through this
  task set_offset(input real ppm, input real fforce);
    df_ppm = ppm; f_force_hz = fforce; retime;
  endtask

  // a bench's stall level (the fit's ring_stall_v, or another)
  task set_stall(input real v);
    stall_v = v; retime;
  endtask
endmodule
