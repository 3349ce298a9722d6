`timescale 1ps/1fs
// hipq_fit_pkg: the model's parameters, read at time 0 from the fit file that
// the model bench writes at one corner (HIPQ integration notes, "The model's
// fit file"). One entry a line, '#' starts a comment, SI units. A missing
// file, an unknown key, a line that does not parse in full, a key given twice
// or missing, a band with fewer than two points or with vctl not rising all
// stop the run with $fatal. Keys this model adds (optional) are marked below
// and listed in doc/model.md.
package hipq_fit_pkg;

  localparam int NB = 32;   // band codes
  localparam int NP = 16;   // window points a band, at most
  localparam int NL = 16;   // leak points, at most

  bit    fit_loaded = 0;
  string fit_corner;
  real   fit_vdd;                      // supply, V
  real   r_ohm, c1_f, c2_f;            // filter a side
  real   icp_up[0:7], icp_dn[0:7];     // pump current a side per trim, A
  bit    icp_has[0:7];
  real   leak_v[0:NL-1], leak_i[0:NL-1];  // net current a side that drifts vctl, en high
  int    n_leak = 0;
  real   pfd_reset_s, pfd_wide_s, pfd_stuck_s;
  real   div_delay_s, bias_start_s, pre_tau_s;
  real   ring_v[0:NB-1][0:NP-1], ring_f[0:NB-1][0:NP-1];
  int    ring_n[0:NB-1];
  // added keys (optional)
  real   pre_v = -1.0;        // pre_v V: |vctl| of the pre 10 / 11 ties; default 0.444 vdd (the ladder)
  real   ring_stall_v = 0.0;  // ring_stall_v V: the ring stops beyond |vctl| > V; default 0 (never)
  real   hold_leak_i = 0.0;   // hold_leak A: net current a side that drifts vctl with en low; default 0
  real   pre_r_ohm = 0.0;     // pre_r_ohm R: the tie's resistance at each output
  real   pre_rz_ohm = 0.0;    // pre_rz_ohm R: the tie's resistance at each C1 node
  real   pre_rl_ohm = 0.0;    // pre_rl_ohm R: the ladder's own a side at the 10 and 11 taps
                              // (0 under 01, where both sides share the middle tap); with
                              // pre_r_ohm or pre_rz_ohm the filter's two nodes are solved
                              // under a tie and pre_tau_s is not used; default 0 (none: the
                              // single time constant)

  // one flag a required scalar key, to catch a key given twice or missing
  bit seen_corner, seen_vdd, seen_r, seen_c1, seen_c2, seen_reset, seen_wide,
      seen_stuck, seen_div, seen_bias, seen_pre_tau, seen_pre_v, seen_stall, seen_hold, seen_pre_r,
      seen_pre_rz, seen_pre_rl;

  task automatic fit_die(input string path, input int lineno, input string what);
    $fatal(1, "fit file %s line %0d: %s", path, lineno, what);
  endtask

  // the text before '#'
  function automatic string strip_comment(input string s);
    int i;
    for (i = 0; i < s.len(); i++)
      if (s[i] == 8'h23) return s.substr(0, i - 1);
    return s;
  endfunction

  // one real after the key, nothing after it
  task automatic one_real(input string line, input string path, input int ln,
                          inout bit seen, output real v);
    string k, extra; int n;
    if (seen) fit_die(path, ln, "key given twice");
    n = $sscanf(line, "%s %f %s", k, v, extra);
    if (n != 2) fit_die(path, ln, "expected: key value");
    seen = 1;
  endtask

  task automatic fit_load(input string path);
    int fd, n, ln, b, t, i;
    string raw, line, key, extra, word;
    real a, c, d;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fit file %s: cannot open", path);
    for (b = 0; b < NB; b++) ring_n[b] = 0;
    for (t = 0; t < 8; t++) icp_has[t] = 0;
    ln = 0;
    while (!$feof(fd)) begin
      raw = "";
      n = $fgets(raw, fd);
      if (n <= 0) break;
      ln++;
      line = strip_comment(raw);
      key = "";
      n = $sscanf(line, "%s", key);
      if (n < 1 || key == "") continue;   // blank or comment only
      if (key == "corner") begin
        if (seen_corner) fit_die(path, ln, "key given twice");
        n = $sscanf(line, "%s %s %s", key, word, extra);
        if (n != 2) fit_die(path, ln, "expected: corner NAME");
        fit_corner = word; seen_corner = 1;
      end
      else if (key == "vdd") one_real(line, path, ln, seen_vdd, fit_vdd);
      else if (key == "r_ohm") one_real(line, path, ln, seen_r, r_ohm);
      else if (key == "c1_f") one_real(line, path, ln, seen_c1, c1_f);
      else if (key == "c2_f") one_real(line, path, ln, seen_c2, c2_f);
      else if (key == "pfd_reset_s") one_real(line, path, ln, seen_reset, pfd_reset_s);
      else if (key == "pfd_wide_s") one_real(line, path, ln, seen_wide, pfd_wide_s);
      else if (key == "pfd_stuck_s") one_real(line, path, ln, seen_stuck, pfd_stuck_s);
      else if (key == "div_delay_s") one_real(line, path, ln, seen_div, div_delay_s);
      else if (key == "bias_start_s") one_real(line, path, ln, seen_bias, bias_start_s);
      else if (key == "pre_tau_s") one_real(line, path, ln, seen_pre_tau, pre_tau_s);
      else if (key == "pre_v") one_real(line, path, ln, seen_pre_v, pre_v);
      else if (key == "ring_stall_v") one_real(line, path, ln, seen_stall, ring_stall_v);
      else if (key == "hold_leak") one_real(line, path, ln, seen_hold, hold_leak_i);
      else if (key == "pre_r_ohm") one_real(line, path, ln, seen_pre_r, pre_r_ohm);
      else if (key == "pre_rz_ohm") one_real(line, path, ln, seen_pre_rz, pre_rz_ohm);
      else if (key == "pre_rl_ohm") one_real(line, path, ln, seen_pre_rl, pre_rl_ohm);
      else if (key == "icp") begin
        n = $sscanf(line, "%s %d %f %f %s", key, t, a, c, extra);
        if (n != 4) fit_die(path, ln, "expected: icp TRIM I_UP I_DN");
        if (t < 0 || t > 7) fit_die(path, ln, "trim outside 0..7");
        if (icp_has[t]) fit_die(path, ln, "trim given twice");
        if (a <= 0.0 || c <= 0.0) fit_die(path, ln, "pump current not positive");
        icp_up[t] = a; icp_dn[t] = c; icp_has[t] = 1;
      end
      else if (key == "leak") begin
        n = $sscanf(line, "%s %f %f %s", key, a, c, extra);
        if (n != 3) fit_die(path, ln, "expected: leak VCTL I");
        if (n_leak >= NL) fit_die(path, ln, "too many leak points");
        if (n_leak > 0 && a <= leak_v[n_leak-1]) fit_die(path, ln, "leak vctl not rising");
        leak_v[n_leak] = a; leak_i[n_leak] = c; n_leak++;
      end
      else if (key == "ring") begin
        n = $sscanf(line, "%s %d %f %f %s", key, b, a, c, extra);
        if (n != 4) fit_die(path, ln, "expected: ring BAND VCTL FREQ");
        if (b < 0 || b >= NB) fit_die(path, ln, "band outside 0..31");
        if (ring_n[b] >= NP) fit_die(path, ln, "too many points in a band");
        if (ring_n[b] > 0 && a <= ring_v[b][ring_n[b]-1]) fit_die(path, ln, "ring vctl not rising");
        if (c <= 0.0) fit_die(path, ln, "ring frequency not positive");
        ring_v[b][ring_n[b]] = a; ring_f[b][ring_n[b]] = c; ring_n[b]++;
      end
      else fit_die(path, ln, {"unknown key '", key, "'"});
    end
    $fclose(fd);
    if (!(seen_corner && seen_vdd && seen_r && seen_c1 && seen_c2 && seen_reset && seen_wide &&
          seen_stuck && seen_div && seen_bias && seen_pre_tau))
      fit_die(path, ln, "a required key is missing");
    if (n_leak < 1) fit_die(path, ln, "no leak line");
    d = 0;
    for (t = 0; t < 8; t++) if (icp_has[t]) d = 1;
    if (d == 0) fit_die(path, ln, "no icp line");
    d = 0;
    for (b = 0; b < NB; b++) begin
      if (ring_n[b] == 1) fit_die(path, ln, $sformatf("band %0d has one point", b));
      if (ring_n[b] >= 2) d = d + 1;
    end
    if (d == 0) fit_die(path, ln, "no ring band");
    if (!(fit_vdd > 0 && r_ohm > 0 && c1_f > 0 && c2_f > 0 && pfd_reset_s > 0 && pfd_wide_s > 0 &&
          pfd_stuck_s > 0 && div_delay_s >= 0 && bias_start_s > 0 && pre_tau_s > 0))
      fit_die(path, ln, "a value that must be positive is not");
    if (seen_pre_r && !(pre_r_ohm > 0)) fit_die(path, ln, "pre_r_ohm not positive");
    if (seen_pre_rz && !(pre_rz_ohm > 0)) fit_die(path, ln, "pre_rz_ohm not positive");
    if (seen_pre_rl && !(pre_rl_ohm > 0)) fit_die(path, ln, "pre_rl_ohm not positive");
    if (seen_pre_rl && !seen_pre_r && !seen_pre_rz)
      fit_die(path, ln, "pre_rl_ohm without pre_r_ohm or pre_rz_ohm");
    if (seen_stall && !(ring_stall_v > 0)) fit_die(path, ln, "ring_stall_v not positive");
    if (seen_pre_v && !(pre_v > 0)) fit_die(path, ln, "pre_v not positive");
    if (pre_v < 0) pre_v = 0.444 * fit_vdd;
    fit_loaded = 1;
  endtask

  // ---- the fitted curves ----

  // ring frequency of band b at vctl v: linear between the window points,
  // extrapolated from the end segments; $fatal for a band the fit lacks
  function automatic real ring_freq(input int b, input real v);
    int k, n;
    n = ring_n[b];
    if (n < 2) $fatal(1, "model: band %0d is not in the fit", b);
    k = 0;
    while (k < n - 2 && v > ring_v[b][k+1]) k++;
    return ring_f[b][k] + (v - ring_v[b][k]) *
           (ring_f[b][k+1] - ring_f[b][k]) / (ring_v[b][k+1] - ring_v[b][k]);
  endfunction

  // local slope df/dvctl (Hz/V) of band b at v: that of the segment holding v
  function automatic real ring_kvco(input int b, input real v);
    int k, n;
    n = ring_n[b];
    if (n < 2) $fatal(1, "model: band %0d is not in the fit", b);
    k = 0;
    while (k < n - 2 && v > ring_v[b][k+1]) k++;
    return (ring_f[b][k+1] - ring_f[b][k]) / (ring_v[b][k+1] - ring_v[b][k]);
  endfunction

  function automatic bit ring_has(input int b);
    return (b >= 0 && b < NB) ? ring_n[b] >= 2 : 0;
  endfunction

  // leak a side at vctl v (A, + raises vctl): linear between points, held beyond
  function automatic real leak_at(input real v);
    int k;
    if (n_leak == 1 || v <= leak_v[0]) return leak_i[0];
    if (v >= leak_v[n_leak-1]) return leak_i[n_leak-1];
    k = 0;
    while (v > leak_v[k+1]) k++;
    return leak_i[k] + (v - leak_v[k]) * (leak_i[k+1] - leak_i[k]) / (leak_v[k+1] - leak_v[k]);
  endfunction

  // pump current a side at trim t, up (dir 1) or dn (dir 0): the measured trim,
  // or the nearest measured one scaled by the trim's design ratio (20 + 30 t / 7) uA
  function automatic real icp_at(input int t, input bit up);
    int k, best;
    real r;
    if (icp_has[t]) return up ? icp_up[t] : icp_dn[t];
    best = -1;
    for (k = 0; k < 8; k++)
      if (icp_has[k] && (best < 0 || (k > t ? k - t : t - k) < (best > t ? best - t : t - best)))
        best = k;
    r = (20.0 + 30.0 * t / 7.0) / (20.0 + 30.0 * best / 7.0);
    return r * (up ? icp_up[best] : icp_dn[best]);
  endfunction

endpackage
