# The real-number model and its SystemVerilog benches

The model closes HIPQ's loop around the real logic (`rtl/`, hipq_ctrl) in
Icarus: one SystemVerilog module an analog block, with real ports, each
reading like its equations, tied as `cells/hipq_analog.spice` ties the cells.
It takes every parameter from the fit file that the model bench writes at its
corner (HIPQ integration notes, "The model's fit file"). No fitted numbers
are committed. It serves the specification's model rows (cold start, relock,
the logic's bench, the model's agreement with the transistor loop) and the
design review's R1 to R5, L2, L10, P2 and P3.

## Files

| file | what |
|---|---|
| `model/hipq_fit.sv` | `hipq_fit_pkg`: the fit reader and the fitted curves (`ring_freq`, `ring_kvco`, `leak_at`, `icp_at`) |
| `model/hipq_bias_m.sv` | hipq_bias: start-up time to ok |
| `model/hipq_pfd_m.sv` | hipq_pfd: tri-state PFD with its reset pulse, `wide`, `stuck` |
| `model/hipq_cp_m.sv` | hipq_cp: current per trim, up/dn mismatch, leak, hold, pre ties, headroom |
| `model/hipq_lf_m.sv` | hipq_lf: the second-order filter a side, solved exactly between events |
| `model/hipq_ring_m.sv` | hipq_ring: per-band frequency table, phase integral, four phases |
| `model/hipq_div_m.sv` | hipq_div: N = 2P + S, load at the end of a count, rstn, fitted delay |
| `model/hipq_analog_m.sv` | the analog top |
| `model/model.f` | the file list |
| `benches/sv/hipq_tb.sv` | the harness: reference, supplies, logic, monitors, assertions |
| `benches/sv/hipq_cases.svh` | cases coldstart, relock, step, corner, tie (included by the harness) |
| `benches/sv/hipq_logic.svh` | the logic's self-checking bench, case logic (included by the harness) |
| `tests/test_model_fit.py` | the step case's known answer; missing and garbled fits must stop the run |

## Commands

From the project's root (the harness includes its two case files by their
paths from there):

    iverilog -g2012 -o sim.vvp -f model/model.f rtl/*.sv benches/sv/hipq_tb.sv
    vvp -n sim.vvp +fit=PATH +case=NAME [+n=N] [+phase=F] [+band=B] [+vctl=V]
        [+pe_ns=P] [+df_ppm=D] [+fref_hz=F] [+t_us=T] [+trace=PATH]
        [+t0_ns=T] [+hold_ns=H] [+seq=P@T,P@T,... +pre=P +t_end_ns=T]

Defaults: n 16, phase 0, band 16, vctl 0, pe_ns 1, df_ppm 0, fref_hz 50e6,
t_us 2 (the step case's length after the step), t0_ns 100, hold_ns 2000
(the tie case's fit sequence).
Each run prints `name = value` lines, `FAIL: text` for each failed assertion
or check, `assert_failures = K`, and ends with `$finish` (exit 0). A fit that
is missing or garbled stops the run with `$fatal` (exit 1) before time
advances. Lines starting with `#` are for people. Two debugging aids:
`+states` prints each state entered, `+only=PREFIX` runs only the logic
bench's checks whose names start with PREFIX.

## The blocks' equations

**Bias.** `ok` and the two 10 uA references come `bias_start_s` after en
rises with the supply up (or after the supply, with en already high); en low
or no supply takes them away at once.

**PFD.** A rising ref sets up, a rising fb sets dn; once both are high they
clear together `pfd_reset_s` later (both high for that long). `wide` is
decided each time p = up | dn falls: the XOR of up and dn in that pulse
lasted longer than `pfd_wide_s`. `stuck`: with arm high, p lasted longer than
`pfd_stuck_s`; it holds the reset (up = dn = 0) until en falls. en low clears
everything. `pfd_stuck_s` is the circuit's delay from up's rise to stuck with
fb missing; the model's stuck fires only on a pulse longer than that, and the
circuit's also fires on shorter single pulses (doc/pfd-bias.md). No dead
zone and unit gain: the circuit's gain of 1.2 to 1.4 within +-0.1 ns of zero
(doc/pfd-bias.md) is not modelled.

**Pump.** A side's current I drives its filter: up only +I_up(trim) into vcp
and out of vcn, dn only -I_dn(trim), both I_up - I_dn (the mismatch over the
reset overlap). Idle with en high it is the fitted leak at the present vctl
(`leak` lines, a side, + raises vctl, linear between points, held beyond);
with en low (hold) it is `hold_leak`. No current without both bias
references. A side's source or sink stops within 0.15 V of its rail and
starts again 10 mV back. A trim without an `icp` line takes the nearest
measured trim scaled by the design ratio (20 + 30 t/7) uA. pre != 00 ties the
filter to vdda/2 +- pre_v/2 (01: vctl = 0, 10: +pre_v, 11: -pre_v),
pre_v following vdda.

**Filter.** Each side: R in series with C1, C2 beside them, to vss. With a
constant current I into the output, Q = C1 v1 + C2 v2 grows as I t and
d = v2 - v1 relaxes to I R C1/(C1 + C2) with tau = R C1 C2/(C1 + C2): exact.
Under a tie, as in the circuit, the ladder's tap holds the output through
R_t (`pre_r_ohm`) and C1's node through R_z (`pre_rz_ohm`), and the 10 and 11
taps sit behind the ladder's own R_l (`pre_rl_ohm`). Under 01 both sides
share the middle tap, where their differential currents meet, so the ladder
carries none of them: a tie whose two targets are equal takes R_l = 0. With
the tap eliminated, the output reaches the target through
g_a = g_t g_l / G, C1's node through g_b = g_z g_l / G, and the two nodes join
through g_x = g_t g_z / G + 1/R (G = g_t + g_z + g_l; R_l = 0 gives g_a = g_t,
g_b = g_z, g_x = 1/R). The side's two nodes then follow x' = A (x - x_inf),
solved exactly (Sylvester's formula), with two time constants. At tt the
pump bench's fit gives 1.5 and 8.8 ns under 01, 1.7 and 37.5 ns under 10 and
11 (pump bench, tt, schematic, 2026-12-21). Without `pre_r_ohm` and
`pre_rz_ohm` both nodes follow the target with the single time constant
`pre_tau_s`. The pump's currents are equal and opposite, so the
common mode stays at vdd/2, where the CMFB holds it; the CMFB's own dynamics
are not modelled. The state is solved at each change of the pump's outputs
and published at steps in which vctl moves by 0.4 mV at most, each at the
value of its step's middle.

**Ring.** f = F_band(vctl) (1 + df_ppm 1e-6), F_band linear between the
band's fitted window points and extrapolated from the end segments; the
local slope is `ring_kvco`. The phase is the integral of f, exact for f held
between events; an edge falls at each quarter cycle (ip at phi = k, qp at
k + 1/4, in at k + 1/2, qn at k + 3/4), scheduled from an unrounded phase
reference so the simulator's 1 fs rounding never accumulates. The ring stops
without supply, where F <= 0, and beyond |vctl| > `ring_stall_v` when the fit
gives one. A band code missing from the fit stops the run (`$fatal`).

**Divider.** N = 2P + S counted on rising clock edges; P and S are taken at
the first edge of each count; fb rises on the N-th edge and falls on the
next, each `div_delay_s` after its clock edge; rstn low holds the count at
its start and fb low, and fb rises on clock edge N after the release. The
circuit's 175 ps of rstn setup is not modelled.

**Analog top.** hipq_qbuf is not modelled: ck0..ck270 are the ring's phases
and cdiv is ck0 (the buffer's delay is inside the fitted clock-to-fb delay).
`ref` is `ref_clk` (a SystemVerilog keyword).

## The fit file

The format of the integration notes, read as given there: one entry a line,
`#` starts a comment. Required: `corner`, `vdd`, `r_ohm`, `c1_f`, `c2_f`,
`pfd_reset_s`, `pfd_wide_s`, `pfd_stuck_s`, `div_delay_s`, `bias_start_s`,
`pre_tau_s`, at least one `icp`, at least one `leak`, at least one band with
two or more `ring` points. `$fatal` for: no file, an unknown key, a line that
does not parse in full (a value too many or too few, a unit suffix), a scalar
given twice, a trim given twice, a required key missing, a band with one
point, vctl not rising within a band or the leak table, a value that must be
positive and is not.

Keys this model adds, all optional (the model bench writes all but `ring_stall_v`):

| key | meaning | default |
|---|---|---|
| `pre_v V` | \|vctl\| of the pre 10 and 11 ties at the fit's vdd | 0.444 vdd (the ladder) |
| `hold_leak A` | net current a side that drifts vctl with en low | 0 |
| `pre_r_ohm R` | the tie's resistance at each output | none |
| `pre_rz_ohm R` | the tie's resistance at each C1 node | none |
| `pre_rl_ohm R` | the ladder's own resistance a side at the 10 and 11 taps (0 under 01); needs `pre_r_ohm` or `pre_rz_ohm` | 0 |

With `pre_r_ohm` or `pre_rz_ohm` the filter's two nodes are solved under a
tie and `pre_tau_s` is not used; with neither, the single time constant.
The model bench writes all three, fitted from the pump deck's tie sequence
(below).
| `ring_stall_v V` | the ring stops beyond \|vctl\| > V | none |

Readings of the format: `icp` and `leak` are currents a side (vctl moves by
2 I Z); the `leak` lines apply with en high (the idle pump in lock, the
static offset of HIPQ design review L2), `hold_leak` with en low.

## The ring's points

The model bench, the loop bench and the logic bench read the ring through
hipq.fit's RingTable: the points that calibration reads or can choose are
measured in batches, each batch one ngspice process (the ring with hipq_qbuf,
the lane loads and the divider's clock input, the control through 5 kOhm
onto 2 pF a side). Every point is a transient of its own, from the operating
point at its band and control and a kick; its frequency is read at ck0 over
the rising edges of a window of 5 cycles or more, which opens 2 cycles after
the kick, with 62.5 steps a cycle at the schedule's estimate (trap; 50 at
the fastest the schedule allows). The schedule of each run (its longest
step and its length) comes from an estimate: the first guess
for code 16, then the nearest measured point, 4.9 % a code and Kvco/f 0.1
per volt. The window is widened by 1.05 on an estimate from the same band
and 0.005 more for each code away; the step is held to 50 a cycle at 1.25
times the estimate at least. A run too slow for its window or too fast for
its step is run again on its first run's reading, and a point still off
after three runs stops the bench. The choices behind these numbers, each
measured (development runs of the fit's ring deck at tt and ss_hot, the
ring extracted from its layout as the benches run it):

- 2 cycles from the kick: the window then opens on the third rising edge,
  and the ring reads as after long running. Over 150-cycle runs at vctl = 0
  every 8-cycle window from the third edge on reads within 0.003 % (band
  27) and 0.009 % (band 0) of the last 40 cycles at tt. At ss_hot the
  5-cycle window from the third edge reads +0.010 % at band 31 (from the
  fourth on within 0.001 %) and +0.008 % at band 0 (the readings' scatter
  there: 0.005 % rms); a third cycle of settling would cost about a tenth
  more time steps. The separate 40-cycle runs of the chosen bands are gone
  (doc/failures/model-bench-ring-settling.md).
- 5 cycles: 5-cycle windows along a settled run scatter by 0.0027 % rms at
  band 27 and 0.0050 % at band 0 (8 cycles: 0.0019 and 0.0034 %).
- 62.5 steps a cycle: the reading moves with the step, -0.021 % at 62.5 and
  +0.016 % at 125 steps a cycle against 83 (ss_hot, band 31); the earlier
  schedule ran 62.5 to 110 with its margins
  (doc/failures/fit-ring-step-density.md).
- The estimates' errors: f(+-0.8 V)/f(0) read 0.915 to 0.932 and 1.074 to
  1.096 in CI's fits at tt, ss_hot and ff_cold (the estimate: 0.92 and
  1.08), and bands 0 and 31 read within 7.7 % of their estimates from
  band 16 (the margin there: 13 and 12.5 %).
- One transient a point rather than a band's points in one stepped run: a
  control step takes the V-to-I 5 to 9 ns to settle within 0.005 %, a kicked
  start 2 cycles, and the operating point costs about 0.05 s
  (doc/failures/fit-ring-stepped-control.md).

Model bench runs of 2026-12-21 23:07 (`signoff sim signoff/hipq.toml model
--corner C --out build/sim-model-C-3 -j 1`, tt and ss_hot at once, the
machine shared, load 4.5 to 8 on 8 cores; the ring extracted from its
layout, the other blocks schematic) against CI's clean-clone run of the
same cells at 4f820f7 (8 benches at once on 8 cores):

| corner | ring points, ngspice runs | time steps (ngspice rows) | ring fit wall time | new - CI, 5-point bands | new - CI, 3-point bands | all points |
|---|---|---|---|---|---|---|
| tt | 122, 4 (CI: 122, 4) | 84 779 (CI: 186 080; 0.46) | 319 s (CI: 1128 s) | rms 0.007 %, worst +0.023 % | mean -0.027 %, worst -0.055 % | rms 0.023 %, worst -0.055 % |
| ss_hot | 120, 4 (CI: 120, 4) | 81 600 (CI: 181 872; 0.45) | 300 s (CI: 886 s) | rms 0.009 %, worst -0.024 % | mean -0.013 %, worst -0.036 % | rms 0.015 %, worst -0.036 % |
| ff_cold | 130, 5 (CI: 130, 5) | 89 495 (CI: 175 796; 0.51) | 406 s (CI: 994 s) | rms 0.016 %, worst -0.063 % | mean -0.014 %, worst -0.052 % | rms 0.019 %, worst -0.063 % |

The 5-point bands (16 to 28 at tt, 16 to 31 at ss_hot, the bands that
calibration visits or can choose) ran at the same step as CI's; the
3-point bands (the rest of the bank at -0.8, 0 and +0.8 V) ran at finer
steps in CI (up to 90 a cycle) and read slower here by the step's effect.
The wall times are not comparable between the two loads; the time steps
are. Calibration's choices at every N are those of CI's run at tt and
ss_hot. At ff_cold (run of 23:32, the same command) N = 10 can now choose
bands 8 and 9 where CI's run chose 8: band 9 at 0 V runs within 0.06 % of
N = 10's 500 MHz, and it read 499.940 MHz here against CI's 500.257 MHz,
taken at 77 steps a cycle; long runs of that point read 500.132, 500.352
and 500.533 MHz at 62.5, 77 and 125 steps a cycle (development runs), so
the choice turns on the step, not on the ring. ff_cold's ring points cost
0.51 of CI's time steps: more of them are window points, which CI already
ran at 62.5 steps a cycle.
The same runs' figures against CI's (wall time: the whole bench, from its
own log):

| corner | run | coldstart_us | relock_us | bw_min_mhz | bw_max_mhz | peaking_db | logic_failures | icp_ua | tie_count_err | wall |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | CI | 17.121 | 2.120 | 1.8538 | 2.1210 | 0.997 | 0 | 28.810 | 0.0000 | 1821 s |
| tt | this | 17.181 | 2.120 | 1.8546 | 2.1263 | 0.996 | 0 | 28.810 | 0.0000 | 677 s |
| ss_hot | CI | 15.481 | 2.560 | 1.4932 | 1.7710 | 0.972 | 0 | 23.818 | 0.0000 | 1569 s |
| ss_hot | this | 16.161 | 2.540 | 1.4916 | 1.7759 | 0.973 | 0 | 23.818 | 0.0000 | 685 s |
| ff_cold | CI | 12.821 | 1.760 | 1.9576 | 2.1823 | 1.172 | 0 | 35.661 | 0.0000 | 1686 s |
| ff_cold | this | 12.821 | 1.720 | 1.9550 | 2.2583 | 1.173 | 0 | 35.661 | 0.0000 | 765 s |

The bandwidths follow the local Kvco, a difference of two points 0.4 V
apart, which turns a point's 0.01 % into about 0.2 %; ff_cold's bw_max is
N = 10 on band 9 (2.258 MHz, locking at +0.001 V), the band CI's run did
not choose. coldstart_us at
ss_hot is N = 12's (band 27, locking at vctl = -0.003 V, on the 0 V point):
the model alone on CI's fit gives 15.481 us, 16.361 us with that one point
0.01 % lower and 14.961 us with it 0.01 % higher, and 16.321 us with it as
this run read it (-0.017 %): the figure moves by 0.7 us on the 0.01 % that
any reading of the ring carries. The other N's cold starts moved by 0.06 us
at most.

tests/test_fit_ring.py holds the reading of one point against its schedule
(a known frequency, too slow, too fast, no oscillation, a missing, garbled
or short record), the schedule's numbers, the margins and the rerun.

## Cases and their figures

The phase error at the PFD: each rising ref edge is paired with the rising fb
edge within half a reference period of it, on either side, e = t_fb - t_ref;
a ref edge with no such fb edge is unpaired. The settled value is the mean of
the last 20 cycles of the run (none if any of them is unpaired). The final
stretch, from a time t0, is the run of cycles, ending with the run's last,
in which every cycle is paired and within +-30 ps of the settled value;
it counts only with 20 cycles or more.

- **coldstart** (+n): supplies on at t_pu with bias off and the logic in
  reset, por_n released 20 ns later, NDIV written once the state reads BIAS
  (before the search); the run lasts 30 us from t_pu. `coldstart_us` is the
  time from t_pu of the **20th** cycle of the final stretch (the stricter
  reading: lock is the moment the error has been held for 20 cycles, and it
  must hold from there to the end of the run), 999 without a final stretch.
  Also `coldstart_band`, `_final_state` (STATUS code), `_locked`, `_vctl_v`,
  `_f_ring_mhz`, `_offset_ps` (settled value), `_drift_ps` (last minus first
  of the last 20 cycles, HIPQ design review L10).
- **relock** (+n, +phase): a cold start to LOCKED (1500 reference cycles at
  most, else `relock_us = 999` and a FAIL), 3 us more, the reference stopped
  after an edge, back after 10 us at phase F of its old grid (first returning
  edge at t_last + (500 + F) T), 10 us more. `relock_us`: from the first
  returning edge to the **first** cycle of the final stretch.
  `first_pulse_ns`: the first pulse of up or dn with en high after the
  return, from the earlier rise to the moment both are low (its longer
  output); a FAIL when it is not under two ring periods, 1/(N fref) each
  (HIPQ design review R3). Also `relock_*` as for coldstart. The model
  bench prints the least and greatest `first_pulse_ns` of its 32 relock
  runs (N = 10 and 16, 16 phases each) as `first_pulse_ns_min` and
  `first_pulse_ns_max`, figures with no row, and logs each run's with its N
  and phase.
- **step** (+n, +band, +vctl, +pe_ns, +df_ppm, +trace): the bench drives the
  analog pins (no logic): trim 2, bias on at t_pu, the filter settled at
  vctl, the ring df_ppm off its table. With the ring's constant start
  frequency f0 it picks the ring edge m0 near 1.5 us, releases the divider
  half a ring period before edge m0 - N + 1 (so fb rises on edge m0), places
  the reference's grid so that an edge comes pe_ns before that fb edge, and
  raises en 0.1 ns before the earlier of the two. The trace has one line a
  reference cycle from that edge (k = 0) for 2 us: `k t_ref_s fb_minus_ref_s`,
  t_ref_s from that edge, `nan` for an unpaired cycle. Also `step_f0_hz`,
  `step_pe_first_ps` (the first pair as measured: the pump's first
  nanosecond already moves it, about 1.6 ps for 1 ns at tt), `step_cycles`,
  `step_pe_last_ps`, `step_vctl_end_v`.
- **corner** (+n optional): calibration runs, each a power-up at target ft
  with fref = ft/N: LOCKED within 1500 reference cycles, then 150 cycles
  more, in which the phase error must hold a final stretch and the ring sit
  within 0.1 % of N fref. With +n: a cold start at N x fref_hz and the
  targets at N; without: cold starts at every N from 10 to 16 and the targets
  at N = 10 and 16. Targets: between bands lo+2/lo+3, mid/mid+1 and
  hi-3/hi-2 (midway between the centres, and 0.3 % under the upper centre,
  where the search keeps the lower band, HIPQ design review R1); band lo's
  bottom and band hi's top at -0.8 and +0.8 V, 2.5 % inside (the check's
  2 % and 0.5 %; at the bank's ends the check closes on counts that bracket
  W, doc/logic.md); the leak (L2): the band override holds the band
  nearest N x fref_hz while the target sits at +0.7 and -0.7 V in it.
  `logic_failures` counts the failed checks and assertions.
- **tie** (+band, +trace, then +t0_ns and +hold_ns, or +seq, +pre, +vctl
  and +t_end_ns): the bench drives the analog pins (no logic): en low,
  band B. Without +seq, the fit's sequence (hipq.tie.SEQUENCE): the filter
  settled at vctl = 0 under pre 01; pre 11 at t0, 10 at t0 + hold, 01 at
  t0 + 2 hold, to t0 + 3 hold. With +seq, any other (the model bench gives
  hipq.tie.CHECK_RUN): the filter settled at vctl V under pre P, then each
  change `P@T` (pre in binary, its time in ns, rising) at its time, to
  t_end_ns; a garbled change, a falling time or a missing +pre or
  +t_end_ns stops the run. The trace has `t_s vctl_v` every 5 ns from the
  start, vctl as the ring reads it (the filter's published value). Also
  `tie_vctl_end_v` and `tie_pre_v`.
- **logic**: the logic's bench (below); `failures` counts failed checks and
  assertions.

The model bench's figure `logic_failures` is the corner case's count (or its
FAIL lines, if more), plus the FAIL lines and assertion failures of the
coldstart and relock cases, plus one for each N from 10 to 16 whose
calibration can end in CAL_FAIL at some window phase. The cases run one
window phase each; the last term reads every phase from the corner's fit
with hipq.loopgain's mirror of the search and the check (each count floor
or ceil of its mean), and the bench's log gives each such N with the counts
that lead to the failure.

## The ties against the transistors

Two records of hipq_cp driving hipq_lf with en low serve the ties. The
model bench's pump deck (hipq.fit, copy B) runs the fit's sequence
(hipq.tie.SEQUENCE: pre 01 settled, then 11 at 0.1 us, 10 at 2.1 us and 01
at 4.1 us, each held 2 us), and the fit takes R_t, R_z and R_l from that
record: each change of pre from the record's own state at the change, 1 us
of vctl and of C1's difference after it, least squares on the two-node
equations above. The tie deck (hipq.fit.tie_deck, the same copy alone, run
by the model bench only) runs the sequencer's run (hipq.tie.CHECK_RUN),
which no fit reads. It starts under the 11 tie from vctl = -0.8 V, opens
the ties at 0.2 us and leaves the filter at the window's low end, then runs
a search's 01 at 0.5 us held 1 us, the check's 11 and 10, the check's move
to 11 again from the window's top end and 10, each held 2.02 us
(hipq_seq's T_PRESET, W_LAST and 5 cycles of the count's handshake: CHECK
lasts 202 reference cycles in the model around the logic), and the close's
01 for 0.16 us (T_SETTLE), after which the ties open for 0.66 us. A start
with the ties open gave ngspice a wrong operating point
(doc/failures/tie-deck-open-ladder-op.md). The model's tie case runs the
same sequence from the same start (+seq, +pre=11, +vctl=-0.8).

The row `tie_agreement` compares the model's tie case with the tie deck's
record. For each change to a tie, fb's expected count is the integral of
f(vctl(t))/N over two windows where each ends before the next change to a
tie: a search step's window from the close's wait, 0.16 to 0.80 us after
the change (T_SETTLE and W_STEP; after the close's 01 it runs on the open
ties, where the loop starts), and the check's window, 0.64 to 1.92 us
(T_PRESET and W_LAST). f is the fitted table of the band that calibration
picks for N = 16 (800 MHz; Kvco/f near 0.1 per V), and at 0.1 per V a count
is about 16 mV of vctl held over a 64-cycle window. `tie_count_err` is the
largest |model - transistors| over the run's 6 close windows and 4 check
windows (at most 0.3). The log also gives vctl's difference 0.16 us after
each change, and the same figures on the fit's own record. The earlier row
read the fit's own record over the check's window alone and read 0.0000 at
every corner (HIPQ design review, U3).

Model bench runs of 2026-12-22 (`signoff sim signoff/hipq.toml model
--corner C --out build/model-C`, one at a time, the machine shared, load 1
to 2.4; tt started 07:01 at f2e3c26, ss_hot 07:12 and ff_cold 07:24 at
bbde87b; the model against the schematic pump and filter). Model minus
transistors, close window in counts and vctl at 0.16 us in mV, for each
change of the sequencer's run:

| corner | band | 00 to 01 | 01 to 11 | 11 to 10 | 10 to 11 | 11 to 10 | 10 to 01 (close) | check windows | tie_count_err |
|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | -0.0000 / -0.000 | +0.0005 / +2.428 | -0.0010 / -3.737 | +0.0009 / +3.688 | -0.0010 / -3.738 | -0.0000 / -0.001 | 0.0000 at most | 0.0010 |
| ss_hot | 31 | +0.0000 / +0.003 | +0.0014 / +4.573 | -0.0020 / -4.751 | +0.0020 / +4.587 | -0.0020 / -4.750 | +0.0001 / +0.015 | 0.0000 at most | 0.0020 |
| ff_cold | 19 | +0.0000 / +0.000 | +0.0000 / +0.565 | -0.0001 / -0.939 | +0.0001 / +0.930 | -0.0001 / -0.939 | -0.0000 / +0.001 | 0.0000 at most | 0.0001 |

On the fit's own record the same runs read 0.0010, 0.0020 and 0.0001
counts at most (close windows of 11 to 10) and 3.738, 4.782 and 0.939 mV at
0.16 us: the two records take the same ties through the same levels, and
they differ in the starting states, the holds and the open ties after the
close, which the two-node tie follows as well as the changes it was fitted
on. Both records have settled by 0.64 us, so the check's windows agree to
the fourth decimal; the close's windows carry the difference.

The same records against other ties, from hipq.tie's equations (which the
tie case matches within 1 mV, tests/test_model_fit.py), by
`python3 scripts/tie_case.py build/model-C/spec/model/C BAND` on the
runs above:

| corner | two-node tie (the fit) | single pole of the same area (`pre_tau_s`) | single pole of 231.6 ns (T2), close windows / check windows |
|---|---|---|---|
| tt | 0.0010 | 0.0132 (30.0 ns) | **1.3655** / 0.1181 |
| ss_hot | 0.0020 | 0.0340 (38.2 ns) | **1.1185** / 0.0938 |
| ff_cold | 0.0001 | 0.0021 (22.2 ns) | **1.4208** / 0.1238 |

T2's single pole, which the check's windows alone pass (0.09 to 0.12
against 0.3), fails the row at every corner on the close's window after
10 to 01, where it leaves vctl 0.4 V from 0 when the ties open.
tests/test_tie.py keeps that as a case on a 5 ns copy of tt's record
(tests/cases/tie/, made by scripts/tie_case.py from the run of 07:01):
the single pole fails the row's limit, the two-node tie fitted on the fit's
record passes, and a missing, short or garbled record fails.

The tie deck costs 12.6 to 13.9 s a corner and the two tie cases about 2 s
more: tie_agreement took 17.3, 17.6 and 16.2 s of the bench at tt, ss_hot
and ff_cold (443, 446 and 506 s in all), against about 1.3 s for the one
case before. The pump deck, and with it the pump bench and the loop
bench's fits, is unchanged.

At ss_hot N = 16 (800 MHz) can use band 31 alone, whose frequency at the
check's tie (+0.757 V) the fit puts at 821.8 MHz: 65.74 counts in 64
reference cycles, where a full margin needs 66. Calibration closes on it
through the end-code rule (HIPQ design review, T1; doc/logic.md, Check: an
end code whose counts bracket the target closes; LOCKING's time-out judges
it). The band has 2.7 % above 800 MHz at the tie against the 6 % that the
plan asks, listed in signoff/pending (ring_top_margin) for the ring's
redesign; before the end-code rule N = 16 ended in CAL_FAIL there
(doc/failures/model-ss-hot-n16-check-with-settled-ties.md).

## The first pump pulse after a restart

The relock cases' `first_pulse_ns` on each corner's fit, least and
greatest over N = 10 and 16 and 16 return phases each (the model bench's
`first_pulse_ns_min` and `first_pulse_ns_max`; the same runs as above,
model figures on the corner's fit of the schematic blocks and the drawn
ring). Two ring periods are 4.0 ns at N = 10 and 2.5 ns at N = 16.

| corner | least | greatest | N = 10 | N = 16 | coldstart_us | relock_us |
|---|---|---|---|---|---|---|
| tt | 0.245 ns (N = 10, phase 0.5000) | 2.001 ns (N = 10, phase 0.1875) | 0.245 to 2.001 ns | 0.301 to 0.314 ns | 17.181 | 2.120 |
| ss_hot | 0.350 ns (N = 10, phase 0.4375) | 1.974 ns (N = 10, phase 0.1250) | 0.350 to 1.974 ns | 0.783 to 0.792 ns | 16.161 | 2.540 |
| ff_cold | 0.217 ns (N = 10, phase 0.3125) | 1.882 ns (N = 10, phase 0.0000) | 0.217 to 1.882 ns | 0.848 to 0.862 ns | 12.821 | 1.720 |

CI's clean-clone run of 98cb8ba (2026-12-22 16:06) read the same least
and greatest pulses, cold starts and relocks at every corner, with
tie_count_err 0.0010 / 0.0020 / 0.0001 counts on the tie deck; its model
bench took 1103 / 1113 / 1269 s with eight benches at once, the tie deck
32 / 66 / 37 s of it.

The 0.29 to 1.90 ns of the results on the test fit (below) came from
runs of 2026-12-20, before the two-node tie and the drawn ring's fits.

## Assertions (every case; counted in assert_failures)

- legal state transitions only (STATUS[3:0] read continuously): the
  sequencer's arcs of HIPQ architecture, Logic (RESET-BIAS; BIAS-SEARCH,
  CLOSE under the override, CAL_FAIL; SEARCH-CHECK; CHECK-CLOSE, CAL_FAIL;
  CLOSE-LOCKING; LOCKING-LOCKED, SEARCH or CLOSE after a time-out, CAL_FAIL;
  LOCKED-RESTART; FREEZE-RESTART, SEARCH, CLOSE; RESTART-CLOSE;
  CAL_FAIL-APPLY; APPLY-SEARCH, CLOSE; FREEZE from SEARCH to RESTART, APPLY
  from every running state);
- en and rstn rise on one ref edge: each rise of en must come on the ref edge
  on which rstn last rose;
- no pump activity (up or dn reaching the switches with en high) in FREEZE;
- through a reference loss: the band code does not change; en is low before
  the reference returns; with pre = 00 the filter's charge,
  (C1 v1 + C2 v2)/(C1 + C2) across the two sides, moves by less than 0.5 mV
  from en's fall to the return; with a tie on, pre does not change.

## The logic's bench (case logic)

Around a short tt fit of its own (the logic bench writes it), at N = 16 and
50 MHz unless said:

| check | what must hold |
|---|---|
| cal_fail_above_band_top | target 8 % above the top band's top: CAL_FAIL within 2000 cycles, cal_fail high, never LOCKED |
| cal_fail_below_band_bottom | N = 10, target 8 % under band 0's bottom: the same |
| end_top_short_margin_locks | target 1.5 % under band 31's frequency at the high tie (+pre_v): the high count (64 or 65) misses the 2 % margin, there is no code above, the counts bracket 64: one CLOSE, LOCKED on band 31 within 1500 cycles with the ring at N fref and the phase held, no CAL_FAIL |
| end_bottom_short_margin_locks | N = 10, target 1.5 % above band 0's frequency at the low tie (-pre_v), low count 63 or 64: the same on band 0 |
| cal_fail_just_above_band_top | target 2 % above band 31's frequency at the high tie (count 62 or 63): CAL_FAIL from CHECK on band 31 within 2000 cycles, no CLOSE, no LOCKING |
| cal_fail_just_below_band_bottom | N = 10, target 2 % under band 0's frequency at the low tie (count 65 or 66): the same on band 0 |
| ref_loss_S, for S in BIAS, SEARCH, CHECK, CLOSE, LOCKING, LOCKED, FREEZE, RESTART, APPLY, CAL_FAIL | 16 losses of 2 us in S, returning at phases k/16; the watch flags every loss in which the divider ran; after a loss in LOCKED, FREEZE within 20 cycles and LOCKED within 300 more; CAL_FAIL held after a loss in CAL_FAIL; LOCKED within 1500 cycles after the last return; no assertion fails |
| locked_100us_no_false_loss | 100 us in LOCKED: no state change, no lor, locked and en high (R2) |
| watch_healthy_ref_fb_20_170mhz | fb forced to 20, 25, ... 170 MHz in SEARCH: 1 us of healthy reference raises no lor and no FREEZE |
| watch_stopped_ref_fb_20_170mhz | then 1 us with the reference stopped raises lor at every rate |
| n_write_10_to_16, n_write_16_to_10, n_write_15_to_16 | N rewritten in LOCKED: APPLY, SEARCH, no FREEZE or CAL_FAIL, LOCKED at the new N within 1500 cycles with the ring at N fref and the phase held (R4) |
| override_on, override_off | override to a neighbouring band that holds the target with 2 % to spare (or the same band): APPLY, CLOSE, no SEARCH, LOCKED on that band; off: APPLY, SEARCH, LOCKED |
| n17_refused | NDIV = 17 in LOCKED: NDIV still 16, n_err set, no state change; a STATUS write with bit 7 clears n_err |
| ring_stall | the ring stops beyond 0.9 V; the override holds a band four codes too slow: the ring stalls, no LOCKING lasts over 410 cycles, CAL_FAIL within 1500 cycles (R5) |

## Results on the test fit

All figures here are **model** figures on a **test fit**, not a corner's
fit: tt values typed from doc/ (no block bench was run for them, and the
file is not committed): R 29.5 kOhm, C1 26.0 pF, C2 0.891 pF; trim table of
doc/pump.md, 0.020 uA up/dn mismatch at trim 2; an idle leak of 307 nA a
side toward vctl = 0 at the window's edges, linear between (doc/pump.md,
the first cut's resistive sense); reset pulse 220 ps, wide 410 ps, stuck
2.7 ns (doc/pfd-bias.md); divider delay 229 ps (doc/div.md); bias 107 ns;
ring bands f_b(v) = c_b (1 + 0.095 v + 0.004 v^2) at five window points,
band 0 at -0.8 V 285.3 MHz, band 21 at 0 V 772.7 MHz, band 31 at +0.8 V
1412.9 MHz, steps 4.2 to 6.2 % (doc/ring.md); the ties as a 10 kOhm source
(`pre_r_ohm`: the ladder's tap), so that a 1.6 V preset step settles to 1 %
in about 3.4 us, as doc/pump.md's 2.7 us. Runs of 2026-12-20 with the
logic in rtl/ as it stood then; wall times on one core of the shared
machine.

| case | result | wall time |
|---|---|---|
| compile | iverilog, model + rtl + harness | under 1 s |
| coldstart, N = 10 ... 16 | 12.00, 11.74, 11.94, 12.12, 10.56, 12.02, 15.70 us; bands 11, 13, 15, 17, 18, 20, 22; LOCKED; static offset +52, +71, +63, +33, +113, +47, -33 ps | 2.4 to 4.1 s each |
| relock, N = 10, 16 phases | 1.04 to 2.20 us; first pump pulse 0.29 to 1.90 ns (two ring periods: 4.0 ns) | 2.1 to 4.3 s each |
| relock, N = 16, 16 phases | 1.50 us at every phase; first pump pulse 0.58 to 0.59 ns (two ring periods: 2.5 ns) | 2.1 to 4.3 s each |
| step, band 21, vctl 0.356 V, 1 ns, 0 ppm | first fb - ref 998.4 ps; 99 ps at 0.38 us; 75 ps at 0.98 us; 93 ps at 2 us (the leak's static offset) | 0.3 s |
| corner (no +n) | logic_failures = 5 of 27 checks: CAL_FAIL at band 0's bottom and band 31's top (2.5 % inside) at N = 10 and 16, and between bands 28 and 29 (midway) at N = 10 | 48 s |
| logic | failures = 1 of 22 checks: ring_stall | 97 s |
| tests/test_model_fit.py | 10 passed | 1.3 s |

The corner case's five misses come from the check counting before the
presets settle (doc/failures/model-found-check-preset-settling.md): with
the ties as one 20 ns pole (settled at once) the same case gives
logic_failures = 0 (57 s); with one 0.587 us pole (doc/pump.md's 1 % time
over 4.6) it gives 17, and cold starts end in CAL_FAIL at N = 10, 11, 12,
13 and 15. The logic bench's miss, ring_stall, is a false LOCKED with the
ring stopped (doc/failures/model-found-stall-false-lock.md). Both are
listed misses of the logic and stay in their benches.

The coldstart and relock figures meet the rows (20 us, 4 us; relock also
the 2.5 us stretch) on this test fit only; the rows are judged on the
model bench's fit at each corner.

## Not modelled

The CMFB's dynamics (the common mode is held ideally), hipq_qbuf (straight
through), the PFD's gain near zero phase, the divider's rstn setup time,
supply and temperature drift during a run, noise. Each omission is a
simplification of a block the loop bench runs in transistors.
