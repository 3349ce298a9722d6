`timescale 1ps/1fs
// hipq_lf_m: real-number model of hipq_lf (vcp vcn zp zn vss), the second-order
// filter a side: R in series with C1, and C2 beside them, each side to vss.
// A side's state is v2 (its output, vcp or vcn) and v1 (across C1). With a
// constant current I into the output the solution is exact:
//   Q  = C1 v1 + C2 v2             Q' = I
//   d  = v2 - v1                   d' = (d_inf - d) / tau
//   tau = R C1 C2 / (C1 + C2)      d_inf = I R C1 / (C1 + C2)
//   v2 = (Q + C1 d) / (C1 + C2)
// While the preset ladder ties the filter (tie), each side's output is held
// through R_t (pre_r_ohm) and its C1 node through R_z (pre_rz_ohm), both from
// the ladder's tap, which sits behind R_l (pre_rl_ohm) at the 10 and 11 taps.
// Under 01 both sides share the middle tap and their currents meet there, so
// the ladder carries none of them (R_l = 0): a tie whose two targets are equal
// is taken as that. With the tap eliminated (G = g_t + g_z + g_l),
//   g_a = g_t g_l / G   (output to target)    g_b = g_z g_l / G   (C1 to target)
//   g_x = g_t g_z / G + 1/R                    (output to C1)
// (R_l = 0: g_a = g_t, g_b = g_z, g_x = 1/R), and the side is the linear
// system x' = A (x - x_inf), x = (v2, v1),
//   A = [ -(g_a + g_x)/C2   g_x/C2 ;  g_x/C1   -(g_b + g_x)/C1 ]
//   x_inf = vt + i (D2, D1),  D2 = (g_b + g_x) / (g_a g_b + g_a g_x + g_b g_x),  D1 = D2 g_x / (g_b + g_x)
// solved exactly by Sylvester's formula with A's two real eigenvalues l1, l2:
//   exp(A t) = (l1 e^(l2 t) - l2 e^(l1 t)) / (l1 - l2) I + (e^(l1 t) - e^(l2 t)) / (l1 - l2) A
// With neither pre_r_ohm nor pre_rz_ohm both nodes follow the tie with the
// single time constant pre_tau_s.
// The pump's currents are equal and opposite, so the common mode stays at
// vdd/2 where the CMFB holds it; the CMFB's own dynamics are not modelled.
// The state is solved at every change of the inputs and at publishing steps
// short enough that vctl moves by DV_TOL at most in one; each publication
// gives the value at the step's middle (v + v' dt/2), so that the ring, which
// reads vctl as piecewise constant, integrates its frequency with an error of
// second order in the step.
module hipq_lf_m import hipq_fit_pkg::*; (
  input  real  i_p,        // current into vcp (A), from the pump
  input  real  i_n,        // current into vcn (A)
  input  logic tie,        // the pump's preset ladder holds the outputs
  input  real  tie_p,
  input  real  tie_n,
  output real  vcp = 0,
  output real  vcn = 0,
  output real  vctl = 0    // vcp - vcn
);
  localparam real DV_TOL = 0.4e-3;   // publishing step of vctl (V): 40 ppm of frequency at 0.1/V
  localparam real DT_MIN = 2.0;      // ps, shortest publishing step
  localparam real DT_MAX = 20000.0;  // ps, longest

  real v1p, v2p, v1n, v2n;           // state
  real ip_now = 0, in_now = 0;       // inputs over the present segment
  logic tie_now = 0;
  real tp_now = 0, tn_now = 0;
  realtime t_last = 0;
  integer tick_gen = 0, tick_due = 0;
  bit started = 0;
  // the fit's values, copied once (a package variable read costs a VPI call in Icarus)
  real R, C1, C2, CT, TAU, TAU_PRE, VDD;
  bit  TWO = 0;                       // the tie solved on both nodes
  // the tie's systems, their eigenvalues (1/s) and offsets per ampere (ohm):
  // [0] both sides on the middle tap (01), [1] the 10 and 11 taps
  real A11[0:1], A12[0:1], A21[0:1], A22[0:1], L1[0:1], L2[0:1], D2[0:1], D1[0:1];
  task take_fit;
    real gt, gz, gl, g, ga, gb, gx, tr, det;
    int k;
    R = r_ohm; C1 = c1_f; C2 = c2_f; CT = C1 + C2; TAU = R * C1 * C2 / CT;
    TAU_PRE = pre_tau_s; VDD = fit_vdd;
    TWO = (pre_r_ohm > 0 || pre_rz_ohm > 0);
    if (TWO) begin
      gt = (pre_r_ohm > 0) ? 1.0 / pre_r_ohm : 0.0;
      gz = (pre_rz_ohm > 0) ? 1.0 / pre_rz_ohm : 0.0;
      for (k = 0; k < 2; k++) begin
        if (k == 0 || !(pre_rl_ohm > 0)) begin
          ga = gt; gb = gz; gx = 1.0 / R;
        end else begin
          gl = 1.0 / pre_rl_ohm; g = gt + gz + gl;
          ga = gt * gl / g; gb = gz * gl / g; gx = gt * gz / g + 1.0 / R;
        end
        A11[k] = -(ga + gx) / C2; A12[k] = gx / C2;
        A21[k] = gx / C1;         A22[k] = -(gb + gx) / C1;
        tr = A11[k] + A22[k]; det = A11[k] * A22[k] - A12[k] * A21[k];
        L1[k] = 0.5 * (tr + $sqrt(tr * tr - 4.0 * det));
        L2[k] = 0.5 * (tr - $sqrt(tr * tr - 4.0 * det));
        D2[k] = (gb + gx) / (ga * gb + ga * gx + gb * gx);
        D1[k] = D2[k] * gx / (gb + gx);
      end
    end
  endtask

  // one side tied to vt with current i, over dt seconds, system k (exact)
  task tie_side(inout real v1, inout real v2, input real vt, input real i, input real dt,
                input int k);
    real x2, x1, e1, e2, c0, c1, y2, y1;
    x2 = vt + i * D2[k]; x1 = vt + i * D1[k];
    e1 = $exp(L1[k] * dt); e2 = $exp(L2[k] * dt);
    c0 = (L1[k] * e2 - L2[k] * e1) / (L1[k] - L2[k]);
    c1 = (e1 - e2) / (L1[k] - L2[k]);
    y2 = v2 - x2; y1 = v1 - x1;
    v2 = x2 + c0 * y2 + c1 * (A11[k] * y2 + A12[k] * y1);
    v1 = x1 + c0 * y1 + c1 * (A21[k] * y2 + A22[k] * y1);
  endtask

  // a tied side's slope dv2/dt (V/s) now, system k
  function real tie_slope(input real v1, input real v2, input real vt, input real i, input int k);
    return A11[k] * (v2 - vt - i * D2[k]) + A12[k] * (v1 - vt - i * D1[k]);
  endfunction

  // one side over dt seconds with current i
  task side(inout real v1, inout real v2, input real i, input real dt, input real e);
    real dinf, q, d;
    dinf = i * R * C1 / CT;
    q = C1 * v1 + C2 * v2 + i * dt;
    d = dinf + (v2 - v1 - dinf) * e;      // e = exp(-dt / TAU)
    v2 = (q + C1 * d) / CT;
    v1 = v2 - d;
  endtask

  // a side's slope dv2/dt (V/s) now
  function real slope(input real v1, input real v2, input real i);
    return (i + C1 * (i * R * C1 / CT - (v2 - v1)) / TAU) / CT;
  endfunction

  // the filter's charge as a voltage, differential: (C1 v1 + C2 v2)/(C1 + C2), p - n
  function real vq();
    return (C1 * (v1p - v1n) + C2 * (v2p - v2n)) / CT;
  endfunction

  // set the filter settled at vctl v about vdd/2 (bench and power-up)
  task set_vctl(input real v);
    take_fit;
    v1p = 0.5 * VDD + 0.5 * v; v2p = v1p;
    v1n = 0.5 * VDD - 0.5 * v; v2n = v1n;
    t_last = $realtime; started = 1;
    advance;
  endtask

  // solve from t_last to now with the present segment's inputs, take the new
  // inputs, publish, and schedule the next publication
  task advance;
    real dt, e, sl, slp, sln, step;
    int k;
    if (!started) begin set_vctl(0.0); return; end
    dt = ($realtime - t_last) * 1e-12;
    if (dt > 0) begin
      k = (tp_now == tn_now) ? 0 : 1;
      if (tie_now && TWO) begin
        tie_side(v1p, v2p, tp_now, ip_now, dt, k);
        tie_side(v1n, v2n, tn_now, in_now, dt, k);
      end else if (tie_now) begin
        e = $exp(-dt / TAU_PRE);
        v1p = tp_now + (v1p - tp_now) * e; v2p = tp_now + (v2p - tp_now) * e;
        v1n = tn_now + (v1n - tn_now) * e; v2n = tn_now + (v2n - tn_now) * e;
      end else begin
        e = $exp(-dt / TAU);
        side(v1p, v2p, ip_now, dt, e);
        side(v1n, v2n, in_now, dt, e);
      end
    end
    t_last = $realtime;
    ip_now = i_p; in_now = i_n; tie_now = tie; tp_now = tie_p; tn_now = tie_n;
    // next publication: when vctl will have moved by DV_TOL
    k = (tp_now == tn_now) ? 0 : 1;
    if (tie_now && TWO) begin
      slp = tie_slope(v1p, v2p, tp_now, ip_now, k);
      sln = tie_slope(v1n, v2n, tn_now, in_now, k);
    end else if (tie_now) begin
      slp = (tp_now - v2p) / TAU_PRE; sln = (tn_now - v2n) / TAU_PRE;
    end else begin
      slp = slope(v1p, v2p, ip_now); sln = slope(v1n, v2n, in_now);
    end
    sl = slp - sln;
    if (sl < 0) sl = -sl;
    step = (sl > 0) ? DV_TOL / sl * 1e12 : DT_MAX;
    if (step < DT_MIN) step = DT_MIN;
    if (step > DT_MAX) step = DT_MAX;
    // publish the value at the middle of the step
    vcp = v2p + 0.5 * slp * step * 1e-12;
    vcn = v2n + 0.5 * sln * step * 1e-12;
    vctl = vcp - vcn;
    tick_gen = tick_gen + 1;
    tick_due <= #(step) tick_gen;
  endtask

  initial begin
    wait (fit_loaded);
    if (!started) set_vctl(0.0);
  end
  // #0: inputs that change together in one time step give one update
  always @(i_p or i_n or tie or tie_p or tie_n) begin #0; if (started) advance; end
  always @(tick_due) if (tick_due == tick_gen) advance;
endmodule
