# The loop runs (hipq/split.py, hipq/tloop.py)

The loop bench (`signoff sim signoff/hipq.toml loop`, benches/pll.py loop)
runs the specification's split loop (HIPQ specification, The check, and
Readings, "A split loop"). The whole transistor loop took 35 to 46 CPU
minutes a corner on the slowest machine of this kind (HIPQ design review,
T3), past the 30 minutes after which the specification lets two runs serve
in its place:

- **the settling run**: bias, PFD, pump and filter as transistors, with a
  behavioural ring and divider fitted to this corner's block runs, from the
  calibrated band and the fitted control for 800 MHz with a 1 ns phase error
  and the transistor ring's measured start frequency error, for 2.2 us after
  the close;
- **ten reference cycles on transistors alone**: the whole hipq_analog deck,
  started from the settling run's end with the control corrected for the
  transistor ring's own offset (read in a short open run of the same deck),
  so that a kick of fb against the lock is the one disturbance.

Each figure comes from one of the two runs, and the bench's log names the
run beside each figure. The whole transistor loop stays as `make loop-full`
(below), outside CI.

| figure | row | run | reading |
|---|---|---|---|
| lock_err_ps | lock_typical, lock_corners | settling run | the behavioural ring's rising edges over the last 20 reference cycles against an ideal 800 MHz clock aligned on their mean (hipq.measure.lock_error) |
| agree_err_pct | model_agreement | settling run | the largest difference of the model's step case (same band, control, first phase error and start frequency error) and this run's fb - ref at the PFD, a value a reference cycle, as a share of the step (hipq.modelrun.agreement) |
| start_ferr_pct | (printed) | settling run's start | the transistor ring at the preset control (the divider's block run, the divider running on cdiv) against 800 MHz; the settling run's ring and the model start at that frequency |
| count_errors | count_errors | ten cycles | fb periods after the close whose count of ck0's rising edges is not 16 |
| sign_errors | sign_errors | ten cycles | the failed checks of four. At the pump: the filter's differential charge (C2 times the move of vcp - vcn, plus C1 times the move of C1's differential voltage) and C1's move over the first reference cycle, each without the sign of the first fb - ref less the settling run's lock offset (the kick). At the ring: ck0's frequency over the last 4 of the ten cycles against the open cycles from 16 ns to the first pair, moved by less than 20 ppm in the direction that takes the kick away; fb - ref after ten cycles less the lock offset, not at least 5 ps smaller in magnitude than the kick |
| ref_spur_dbc | ref_spur | ten cycles | the larger 50 MHz sideband of ck0 over the ten reference cycles from the first pair at the PFD, after the edges' slow phase trend (a cubic) is removed (hipq.measure.detrend_edges) |
| power_mw | power | ten cycles | the six analog supplies over the same ten cycles |
| fit_ferr_pct | fit_freq | ten cycles | the fitted band's frequency at the mean control voltage of the ten cycles against ck0's frequency over them (the mean span of 144 cycles from 16 consecutive edges, so the pump's pattern in each reference cycle cancels) |

## The block runs

The loop bench fits only what its own runs need, with hipq.fit's decks:
the filter (R, C1, C2 a side), the pump at trim 2 with its leak and the
bias's start and the pre ties (the model's fit file needs them all), the
ring along calibration's path for N = 16 (the search at vctl = 0, then the
five window points of each code the search can end on, in one batch, and of
a code the check moves to; where calibration at N = 16 can end in
CAL_FAIL at some window phase the bench stops with no figure, since its
start would be one the logic reaches only by luck), the PFD's reset pulse
and thresholds, and the
divider at N = 16 clocked by the ring at the chosen band and the fitted
control for 800 MHz. That last run gives the divider's clock-to-fb delay
and the transistor ring's frequency at the preset, the start frequency of
both the settling run and the model. The ring's points are the model
bench's (hipq.fit: each from its own start, 2 cycles from the kick, then 5
measured, 62.5 steps a cycle at the schedule's estimate; doc/model.md,
"The ring's points"): the 40-cycle runs with the divider running that the
whole loop bench made of every chosen window point moved 3-cycle readings
by 0.003 % or less at tt (whole loop bench, run of 2026-12-21 16:30), and
loop-full no longer makes them either. At tt the bench runs 9 ring points
in 3 ngspice processes, at ff_cold 15 in 4 (the search can end on
19 or 20 there), against 25 and 5 more long ones before. With the 5-cycle
windows (run of 2026-12-21 23:19, `signoff sim signoff/hipq.toml loop
--corner tt --out build/sim-loop-tt -j 1`, the machine shared) the tt
bench's ring points took 6 484 time steps and 18 s against CI's 14 247 and
47 s, the whole bench 424 s against 619 s, calibration chose band 27 as in
CI, and fit_ferr_pct read 0.0290 against CI's 0.0254: the fit at the run's
mean control comes from the 0 and +0.4 V points, and the +0.4 V point read
812.1844 MHz against CI's 812.1494 and 812.158 over 76 cycles of a long run
at the same step (development run), the scatter of a single reading. The
other figures: lock_err_ps 2.283 (CI 2.413), agree_err_pct 6.80 (6.84),
start_ferr_pct 0.0011 (0.0032), ref_spur_dbc -49.44 (-49.16), power_mw
16.501 (16.501), count_errors 0, sign_errors 0.
At ff_cold (run of 23:32, `--corner ff_cold --out build/sim-loop-ff_cold`)
the 15 ring points took 10 338 time steps and 42 s against CI's 19 254 and
100 s, the whole bench 484 s against 794 s, calibration chose bands 19 and
20 as in CI; fit_ferr_pct 0.0158 (CI 0.0170), lock_err_ps 3.016 (2.848),
agree_err_pct 11.23 (11.16), start_ferr_pct 0.0434 (0.0398), ref_spur_dbc
-53.84 (-52.11), power_mw 17.507 (17.506), count_errors 0, sign_errors 0.

## The settling run

The deck is hipq_analog cut to its bias, PFD, pump and filter (the four
instance lines of cells/hipq_analog.spice, under the same ports, so that a
change of a block's ports there reaches this deck too), with the reference
through two kit inverters (benchlib.clock_driver) as in the whole loop. The
ring and the divider are XSPICE models:

- the ring is a `d_osc` on the chosen band's five fitted window points,
  scaled by (1 + df), where df is the transistor ring's measured frequency
  at the preset against the fit's there; it is linear between the points and
  continues the end segments, as the model's ring. It reads vcp - vcn, which
  carry the ring's control-input load as kit MIM capacitors: the gate
  capacitance of the ring's devices on vcp and vcn (Cox W L and overlaps,
  toxe 4.23 nm) plus the capacitors of the ring's netlist on those nets,
  6.5 fF a side for the extracted ring. The pump's 20 fF of wire on each
  control net is in hipq_cp already;
- the divider is a `d_fdiv` by 16 whose edges come the fitted clock-to-fb
  delay after the ring's;
- fb reaches the PFD through a `dac_bridge` with 100 ps edges and two kit
  inverters, as the reference does, and loads the logic's input (a kit
  inverter).

Every XSPICE delay is set (ngspice 45's d_osc ignores its own and times
each half period from the control that it reads once in it). The ring's edges are
read from ngspice's event record (`eprvcd`, 1 fs resolution), so no analog
copy of the 800 MHz clock forces time points.

The run holds en low to 30 ns and pauses there: the last fb and ref edges
and fb's period are read, the reference source's delay is moved so that an
fb edge comes 1 ns after a ref edge 31 to 51 ns later, and en rises 0.3 ns
after the later of the two edges before that pair, so the pair is the
first the PFD sees (the behavioural divider has no reset;
doc/failures/loop-split-close-placement.md). The run stops 2.2 us after
the close. Its largest step is 250 ps: against a run at 50 ps steps the
phase trace moved by 3.1 ps at most (doc/failures/loop-split-run-time.md).

The behavioural ring and divider have known-answer tests in ngspice
(tests/test_split.py): at a constant control the ring holds its table's
frequency, with df, between points and beyond the table's end, within
10 ppm; after a 0.1 V step its edges follow the integral of the table's
frequency within 3 ps, and a Kvco twice as large would move them by 60 ps
more; the divider counts 16 with its delay to 1 fs.

## Ten reference cycles on transistors alone

The deck is hipq.tloop's whole loop (loop_body: hipq_analog, every block as
transistors, the lane loads, the reference through kit inverters) with the
filter's nodes preset to the settling run's end: vcp, vcn and the two C1
nodes, time averages over its last 20 reference cycles. The band is the
settling run's. The ring starts from its kick, the divider is released at
1 ns and runs on, en stays low until the close.

**The open start.** The transistor ring runs 0.02 to 0.04 % from the fit
in this deck, which over ten cycles drifts the phase by more than the kick
(HIPQ design review, U2). A run of the same deck from the same preset goes
open to the pause at 45 ns (hipq.split.open_deck). ck0's frequency f_open
from 16 ns (the ring settled from its kick) and the mean vctl over the same
edges give the correction

    dv = (N x 50 MHz - f_open) / Kvco

with Kvco the fitted band's slope at that vctl (hipq.split.measure_open).
dv goes to the preset differentially: vcp and C1's plus side up by dv/2,
vcn and C1's minus side down by dv/2, the common mode unchanged. Every open
frequency is the mean time of a span of cycles from each of 16 consecutive
rising edges (hipq.split.open_frequency): the divider puts a phase pattern
on ck0 that repeats every 16 ring cycles, and a least squares slope over a
few cycles reads it as frequency (failure note
loop-split-open-window-pattern). The control's own drift with en low
(0.5 mV in 45 ns at tt) stays in f_open, since the ten-cycle run's open
part repeats it (failure note loop-split-open-correction-drift).

**The ten cycles.** At 45 ns the ten-cycle run pauses: ck0's period since
16 ns gives the fb edges ahead, the reference is moved so that the first fb
edge at least 1.5 ns ahead comes after its ref edge by the settling run's
lock offset (its mean fb - ref over the last 20 cycles) plus the kick, and
en rises 0.3 ns after the edges before that pair. The run stops ten
reference cycles after the pair. The kick is +35 ps (fb late); the bench
takes another from the environment, `HIPQ_KICK_PS=-35 signoff sim
signoff/hipq.toml loop --corner tt` (20 to 200 ps either way), which CI
does not set. Judging the correction against the lock offset, not against
zero, keeps the pump's own static offset out of it: at ss_hot and ff_cold
the settling run locks with fb 49 and 51 ps late.

**What sign_errors counts.** The pump's two first-cycle checks (the
filter's charge and C1's move, each of the kick's sign) show a pump of the
right polarity, which the settling run on the same pump already shows. The
ring, the one block that the settling run replaces, is judged by two more:

- ck0's frequency must move in the direction that takes the kick away (up
  for fb late) by at least 20 ppm, from the open cycles before the first
  pair (16 ns to 0.5 ns before the pair, with the pump still idle) to the
  last 4 of the ten cycles (span frequency over whole reference cycles, so
  the pump's pattern in each cycle cancels). The loop's linear values
  (Icp 28.6 uA, R 29.5 kOhm, C1 26 pF, C2 0.87 pF, Kvco 70 to 110 MHz/V)
  give 90 to 120 ppm for a 35 ps kick over those cycles; a ring that does
  not move reads 0 and counts an error;
- fb - ref after ten cycles, less the lock offset, must be at least 5 ps
  smaller in magnitude than the kick.

Each miss counts one. The readings are hipq.split.measure_ten, with tests
on synthetic records (tests/test_split.py): known counts, a period of 15
and of 17, both signs of the kick, a ring of the wrong sign (two errors,
or one where its own offset takes the phase back), a ring that does not
move or moves 15 ppm (one where its offset takes the phase back, two where
nothing does), known power and spur, missing or short records; the open
reading's known answer with and without a divider pattern.

## Results (runs of 2026-12-22)

`signoff sim signoff/hipq.toml loop --corner C --out build/loop-C` on
commit 8722aea (schematic blocks, the ring extracted from its layout), one
at a time with no other run of this bench: tt started 07:31 (238 s),
ss_hot 07:41 (200 s), ff_cold 09:36 (300 s); the negative kick at tt
(`HIPQ_KICK_PS=-35`) started 09:56 (242 s). The machine's load was low
(0.2 before the ff_cold run) but not logged for each run. Every row is met.

| figure | run | tt | ss_hot | ff_cold | tt, kick -35 ps |
|---|---|---|---|---|---|
| band, settled vctl | settling run | 27, +0.25718 V | 31, +0.43497 V | 19 (19, 20), +0.55897 V | as tt |
| start_ferr_pct | block runs | 0.0011 | 0.0147 | 0.0434 | 0.0011 |
| lock_err_ps (max 30) | settling run | 2.283 | 4.535 | 3.016 | 2.283 |
| agree_err_pct (max 20) | settling run, model | 6.80 | 11.51 | 11.23 | 6.80 |
| lock offset | settling run | +9.30 ps | +49.08 ps | +50.69 ps | +9.30 ps |
| open ring against 800 MHz, against the fit | open start | -261.4, -303.7 ppm | -444.5, -368.0 ppm | -197.1, +209.2 ppm | as tt |
| Kvco, correction dv | open start | 85.44 MHz/V, +2.447 mV | 68.16 MHz/V, +5.217 mV | 81.29 MHz/V, +1.940 mV | as tt |
| open start's wall time | open start | 19 s | 14 s | 27 s | 17 s |
| residual: ck0 open before the first pair | ten cycles | +42.3 ppm | +35.3 ppm | -15.4 ppm | +38.0 ppm |
| first fb - ref, against the lock | ten cycles | +44.3, +35.0 ps | +82.2, +33.1 ps | +86.3, +35.7 ps | -24.7, -34.0 ps |
| pump: first cycle's charge, C1's move | ten cycles | +3.80 fC, +71.7 uV | +1.93 fC, +22.0 uV | +2.93 fC, +76.1 uV | -1.66 fC, -34.4 uV |
| ring's move, last 4 cycles against the open ones | ten cycles | +57.9 ppm | +191.1 ppm | +80.1 ppm | -78.9 ppm |
| fb - ref after ten cycles, against the lock | ten cycles | -10.6, -19.9 ps | +24.0, -25.1 ps | +48.9, -1.8 ps | -4.1, -13.4 ps |
| count_errors (max 0) | ten cycles | 0 | 0 | 0 | 0 |
| sign_errors (max 0) | ten cycles | 0 | 0 | 0 | 0 |
| ref_spur_dbc (max -32), detrended | ten cycles | -77.80 | -78.14 | -75.29 | -74.90 |
| ref_spur_dbc, make loop-full (below) | whole loop, last 40 cycles | -71.03 | -85.06 | -68.59 | |
| power_mw (max 20 at tt) | ten cycles | 16.502 | 15.857 | 17.509 | 16.497 |
| fit_ferr_pct (max 0.1) | ten cycles | 0.0328 | 0.0247 | 0.0153 | 0.0359 |

The open start moves the ten cycles' start from 197 to 445 ppm off 800 MHz
to 15 to 42 ppm, 3 to 8 ps of drift over the ten cycles against the 35 ps
kick. What is left at tt is the table's Kvco: in the same window of the two
records (16 to 45 ns) the ring moved by 97.1 MHz/V of the preset's move,
against the table's 85.44, so a correction by the table falls 12 % short.

The phase check is the tighter of the ring's two: the settling run locks
with fb later than the transistors do (tt +9.3 against -12.9 ps, ss_hot
+49.1 against +30.8, ff_cold +50.7 against +36.0 in make loop-full), so the
ten cycles go toward their own lock, past the settling run's. At ss_hot fb
- ref ended 25.1 ps from the settling run's lock, 3 ps inside the 28.1 ps
the check allows; with the kick of the other sign at ss_hot that offset
would help, and it was not run.

The spurs of the ten cycles and of the whole loop differ by 6.7 to 6.9 dB
(either way). Both lie at 0.03 to 0.1 ps of phase modulation, where the
reading moves by that much with the window and the detrend's order (a
development reading of the same records: the ten cycles at tt read -70.6,
-73.9, -81.3 and -75.0 dBc with a trend of order 1, 2, 3 and 5; the whole
loop at ss_hot -85.1 over its last 40 cycles and -93.3 over its last 10).
Both are 36 to 53 dB under the row's -32 dBc. Before the detrend the ten
cycles read -49.4 / -59.9 / -53.8 dBc (CI, below): the leak of their phase
drift (failure note loop-split-spur-window-leak).

### The runs of 2026-12-21 (before the open start and the detrend)

The same bench before these changes (started in lock from the settling
run's end without a correction, fb 35 ps late, spur without the detrend;
runs of 18:02, 18:06 and 18:24 with six to eight other simulations) read
at tt / ss_hot / ff_cold: ref_spur_dbc -49.15 / -59.93 / -52.75, fb - ref
after ten cycles +5.4 / +76.0 / +64.2 ps, power 16.501 / 15.854 / 17.506 mW,
fit_ferr_pct 0.0260 / 0.0203 / 0.0147, and sign_errors 0 on the pump's two
checks alone. Power by block over the ten cycles at tt, mW: qbuf with the
lane loads 13.740, ring 2.074, divider 0.339, pump 0.185, bias 0.116, PFD
0.047.

### CI's figures, and the lock transient

`make lock` runs this bench at tt (`signoff sim signoff/hipq.toml loop
--corner tt`) and prints its figures. CI's clean-clone runs of commits
e5fd6e6, 9ca352f and c1cc01a (2026-12-21 23:47 to 2026-12-22 01:59; ring
extracted, other blocks schematic) read the same figures, at tt / ss_hot /
ff_cold: lock_err_ps 2.283 / 4.535 / 3.016 and agree_err_pct 6.80 / 11.51
/ 11.23 (settling run); start_ferr_pct 0.0011 / 0.0147 / 0.0434 (block
runs); ref_spur_dbc -49.44 / -59.88 / -53.84, power_mw 16.501 / 15.854 /
17.507, fit_ferr_pct 0.0290 / 0.0230 / 0.0158, count_errors and
sign_errors 0 (ten cycles). Those runs predate the open start and the
spur's detrend. CI's clean-clone run of 98cb8ba (2026-12-22 16:06), the
first with them, read the Results above at every corner: ref_spur_dbc
-77.80 / -78.14 / -75.29 (detrended), sign_errors 0 on the four checks,
fit_ferr_pct 0.0328 / 0.0247 / 0.0153, power_mw 16.502 / 15.857 / 17.509,
lock_err_ps and agree_err_pct as before. Its bench took 854 / 754 / 1063 s
with eight benches at once (wall by part: block runs 220 / 209 / 309 s,
settling run 210 / 207 / 230 s, open start 82 / 54 / 83 s, ten cycles
341 / 282 / 439 s).

![lock transient, tt](plots/lock_tt.png)

The lock transient (the control voltage and the phase error at the PFD
after the close, with the model's response to the same step) was drawn by
scripts/plots.py from the tt run folder of a single `signoff sim` run of
the loop bench of 2026-12-21 on the drawn ring (extracted; the loop's
other blocks schematic), made while the loop bench still ran the whole
transistor loop, so its transistor trace is the whole loop's. `make plots`
now draws it from the settling run.

### Wall time

The bench's own log by part ("wall by part"), the runs of 2026-12-22 on
8722aea (load low) against those of 2026-12-21 (load about 7 on 8 cores):

| corner, run | block runs | settling run | open start | ten cycles | whole bench |
|---|---|---|---|---|---|
| tt, 2026-12-22 07:31 | 58 s | 60 s | 19 s | 101 s | 238 s |
| ss_hot, 07:41 | 55 s | 56 s | 14 s | 74 s | 200 s |
| ff_cold, 09:36 | 78 s | 66 s | 27 s | 129 s | 300 s |
| tt, kick -35 ps, 09:56 | 56 s | 58 s | 17 s | 110 s | 242 s |
| tt, 2026-12-21 18:02 | 256 s | 256 s | | 382 s | 895 s |
| ss_hot, 18:06 | 244 s | 249 s | | 284 s | 779 s |
| ff_cold, 18:24 | 409 s | 307 s | | 499 s | 1216 s |

The open start (45 ns of the whole deck) costs 14 to 27 s here, 7 to 9 %
of the bench; the ten cycles grew by 20 ns with the later pause (263 ns
simulated at tt, 243 ns before). At the load of the runs of 2026-12-21,
about four times slower, the open start would take about 1 to 2 minutes
a corner (an estimate, not a run); in CI's run of 98cb8ba it took 54 to
83 s (above), and CI's time is in doc/integration.md (CI's time).

An earlier ff_cold run of the same decks (17:41, before its open-part
frequency reading was mended) took 22.0 minutes, and a rerun at tt after
the last edit of the bench's script (19:26) read the same figures in
987 s. The slowest machine of
this kind runs at about half this one's speed, and the bench's `minutes`
(90) is at least four times the longest run here. The machine was never
lightly loaded while these runs were made. At load 4 to 5 the same block
decks took about 4 s a ring point, 18 s for the filter and pump, 19 s for
the PFD and 27 s for the divider (the whole loop bench's run of 16:30), so
about 100 s for the 9 ring points at tt; scaled the same way, the whole
bench would take 6 to 8 minutes a corner at that load (an estimate, not a
run).

## The whole transistor loop (make loop-full)

`hipq.tloop.run_transistor_loop(c, band, vctl, phase_err=1e-9, n=16)` runs
the whole loop on transistors in one ngspice run and returns its figures.
Until the split it answered the specification's lock, spur and power
readings in CI's loop bench; it now runs outside CI as the bench
`loop_full` (benches/pll.py loop-full: the block runs of the whole bank's
window points for N = 16, then this run and the model's step case from the
same phase and frequency error), which has no rows, so `signoff run` leaves
it out (signoff runs only the benches that its rows name). `make loop-full`
runs it at tt, ss_hot and ff_cold through `signoff sim`, each corner into
build/loop-full/CORNER with its log and wall time in
build/loop-full/CORNER.log (`make -j3 loop-full` runs the three at once).
The sections below say what the run does, what it measured and what it
costs.

`make -j3 loop-full` was run on commit 64e7b2f (the spur's detrend) in a
worktree of its own, started 2026-12-22 06:57:54, the three corners at once
with up to two other simulations on the machine. Each corner exited 0; its
wall time is its own log's (build/loop-full/CORNER.log). Cells: bias
1dd228ba33, pfd eb309f7c16, cp 66838bfae3, lf 8d7cc55245, ring 48a357b197,
qbuf f8bbb77156, div cb91048156 (hipq_analog 011819cb66).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band (calibration can choose), preset vctl | 27 (27), +0.2573 V | 31 (31), +0.4367 V | 19 (19, 20), +0.5635 V |
| start_ferr_pct | +0.0025 | -0.0173 | +0.0691 |
| settled (lock error under 30 ps from then on) | 0.80 us after the close | 1.18 us | 1.20 us |
| lock_err_ps (max 30), last 20 cycles | 1.605 | 3.424 | 5.163 |
| static offset, drift over the last 20 cycles | -12.94 ps, +0.78 ps | +30.77 ps, +5.32 ps | +36.04 ps, +4.42 ps |
| ref_spur_dbc (max -32), last 40 cycles, detrended | -71.03 | -85.06 | -68.59 |
| power_mw (max 20 at tt), last 40 cycles | 16.504 | 15.858 | 17.509 |
| fit_ferr_pct | 0.0336 | 0.0396 | 0.0203 |
| agree_err_pct (max 20), the model's step against this run | 5.69 | 12.33 | 11.39 |
| block runs | 118 s | 115 s | 200 s |
| transistor run, 2.28 us | 1116 s | 819 s | 1448 s |
| whole bench | 1237 s (21 min) | 936 s (16 min) | 1651 s (28 min) |

Every figure is the whole transistor loop's (schematic blocks, the ring
extracted) except agree_err_pct. Power at tt by block: qbuf with the lane
loads 13.738 mW, ring 2.074, divider 0.339, pump 0.190, bias 0.116, PFD
0.047. The same spurs read without the detrend (a development reading of
the same records) -68.2 / -69.7 / -64.8 dBc, as the run of 4f820f7 below
read; the detrend takes the loop's last settling out of the 40 cycles.
The split runs' spurs are set against these in Results. The bench's
`minutes` (300) is more than ten times the longest run here.

The run before, on commit 4f820f7 (2026-12-21, started 22:27, load 4 to 9),
read lock_err_ps 1.709 / 3.808 / 5.018, ref_spur_dbc -67.61 / -68.68 /
-66.23 (no detrend), power_mw 16.503 / 15.858 / 17.509, agree_err_pct 5.79
/ 12.52 / 11.28, and took 2525 / 1983 / 3317 s for the whole bench with the
chosen band's 40-cycle runs that the fit has since dropped.

### The deck

hipq_analog (bias, PFD, pump with CMFB, filter, ring, quadrature buffers,
divider: every device a transistor or a kit R or C, from the cells that
signoff assembles) with 20 fF of wire and 4 x 200 fF of kit MIM on every
phase, the filter's control nodes preset to `vctl` about vdda/2, the logic's
pins from sources through 1 kOhm of kit poly (benchlib.level_pin), and the
50 MHz reference through two kit inverters (benchlib.clock_driver). The ring
starts from benchlib.ring_kick. One transient, 25 ps steps, trapezoidal
integration, ngspice's default tolerances:

| time | what happens |
|---|---|
| 0 to 36 ns | open: en low, divider running |
| 36 ns (pause 1) | ck0's period from its rising edges since 16 ns; the divider is reset at 37 ns and released half a ring period after a ck0 edge |
| 66 ns (pause 2) | D, the release to the first fb edge, is read off; ck0's period again; the final release is put on the same ring phase, one reference period ahead, and the reference source's delay is moved by under half a ring period so that the first fb edge comes `phase_err` after its ref edge |
| about 81 ns | the close: en rises 0.3 ns after a ref edge (the logic's CLOSE); the PFD's first pair is the next ref edge and the first fb edge |
| to 81 ns + t_loop | closed, t_loop = 2.2 us by default (the first cut's runs below used 1.5, 2.0, 2.4 and 3.0 us) |

ngspice's control language does the placing (`stop when`, `meas`, `alter`
of the pulse sources, `resume`); the reference's phase against a free ring
is arbitrary before the close, so moving it once while the PFD is held is
no change to the circuit. Nothing of the whole deck is run before this run.
A run's log names each cell's version (md5 of its subcircuit in the
netlist that signoff assembled).

### What it returns

From the waveform, by hipq.measure (tests in tests/test_tloop.py and
tests/test_measure.py):

| key | reading |
|---|---|
| lock_err_ps | lock_error of ck0's rising edges over the last 20 reference cycles |
| ref_spur_dbc | the larger 50 MHz sideband of ck0, last 40 reference cycles |
| power_mw, power_share_mw | the six analog supplies over the last 40 reference cycles, and each block's share |
| f_open_hz, f_open_err_ppm | ck0's frequency over the 32 ns before the close (least-squares on its edges), and its error against N x 50 MHz; the two halves of the open part go to the log |
| first_pe_s | the first fb - ref at the PFD after the close |
| trace | (k, t_ref, fb - ref) for every reference cycle from the close to the end |
| static_offset_s | mean fb - ref over the last 20 reference cycles |
| drift_s | fb - ref's least-squares drift over the last 20 reference cycles |
| up_width_s, dn_width_s | mean widths of the pulses at the pump's up and dn inputs, last 20 cycles |
| settled_at_us, settled_in_time | the end of the first 20-cycle window from which every later window's lock error is under 30 ps, after the close; in time if that is at least 40 reference cycles before the end |
| vctl_settled, vcm_settled, vctl_c1_settled, vctl_delta_mv | vcp - vcn, its common mode and C1's differential voltage (time averages, last 40 cycles), and the settled control against the preset |

### Runs and figures

Schematic runs on this machine, one ngspice process, `signoff sim` on a
private command bench that finds the band and vctl as the first cut's loop bench's
find_start did (search, check, three window points, two refinements on the
ring alone; no held run of the whole deck) and then calls
run_transistor_loop at N = 16 with phase_err = 1 ns. The cells changed
under these runs (other blocks were being redesigned at the same time);
each column names its cells by the md5 (first 10 hex digits) of their
subcircuits in the assembled netlist:

- run tt-1.5: bias 1dd228ba33, pfd b59f03ee75, cp c94309edf3, lf f5f7688c4e,
  ring 27c7090aa6, qbuf f8bbb77156, div dcf0a6d9b8 (hipq_analog e9780e2179)
- run ss_hot-2.0: as tt-1.5 but cp 333ac518c7
- run ff_cold-2.4: as ss_hot-2.0 but pfd eb309f7c16 (74 FETs, against 174
  before), lf 5a2b65bb9d, div cb91048156 (162 FETs, against 168)
- run tt-2.4: as ff_cold-2.4

| figure | tt-1.5 | ss_hot-2.0 | ff_cold-2.4 | tt-2.4 |
|---|---|---|---|---|
| band, preset vctl (ring alone) | 21, +0.3453 V | 28, -0.1155 V | 12, +0.2639 V | 21, +0.3451 V |
| closed for | 1.5 us | 2.0 us | 2.4 us | 2.4 us |
| f_open error, last 32 ns before the close | +274 ppm | +561 ppm | +205 ppm | +254 ppm |
| first fb - ref | +978 ps | +967 ps | +1000 ps | +986 ps |
| settled (lock error < 30 ps) after the close | 0.92 us | 1.36 us | 1.14 us | 1.24 us |
| 40 cycles after settling in the run | no | no | yes | yes |
| lock_err_ps, last 20 cycles (max 30) | 10.22 | 19.23 | 2.15 | 5.44 |
| ref_spur_dbc, last 40 cycles (max -32) | -57.4 | -49.7 | -67.7 | -61.3 |
| power_mw, last 40 cycles (max 20 at tt) | 15.76 | 15.25 | 16.24 | 15.70 |
| static offset fb - ref, last 20 cycles | -14.0 ps | -103.5 ps | -9.5 ps | -23.0 ps |
| drift of fb - ref over the last 20 cycles | +15.6 ps | +30.8 ps | +0.3 ps | +7.7 ps |
| up / dn width at the pump, last 20 cycles | 246 / 237 ps | 263 / 372 ps | 176 / 163 ps | 219 / 215 ps |
| vctl settled (vcp - vcn), against the preset | +0.3262 V, -19.1 mV | -0.1602 V, -44.7 mV | +0.2614 V, -2.5 mV | +0.3281 V, -17.0 mV |
| C1's differential voltage at the end | +0.3365 V | -0.1437 V | +0.2623 V | +0.3322 V |
| common mode, open / settled (vdda/2) | 0.8990 / 0.8975 (0.900) | 0.8547 / 0.8633 (0.855) | 0.9434 / 0.9485 (0.945) | 0.8990 / 0.9021 (0.900) |
| wall time | 1096 s | 1015 s | 1197 s | 1001 s |

Power by block, mW (last 40 cycles; qbuf with the lane loads): tt-2.4 qbuf
13.739, ring 1.268, divider 0.340, pump 0.191, bias 0.116, PFD 0.046;
ss_hot-2.0 13.579, 0.973, 0.322, 0.156, 0.115, 0.100; ff_cold-2.4 13.877,
1.578, 0.368, 0.241, 0.124, 0.050.

Run ss_hot-2.4 (cells as tt-2.4, closed for 2.4 us, 1005 s): f_open +561 ppm,
first fb - ref +968 ps, settled only 1.98 us after the close (not 40 cycles
before the end), lock_err_ps 22.00, ref_spur_dbc -50.98, power 15.19 mW,
static offset -152.9 ps, drift +35.5 ps over the last 20 cycles, up 257 ps
and dn 390 ps, vctl settled -0.1645 V (-49.0 mV from the preset; C1
-0.1510 V), common mode 0.8547 V open and 0.8567 V settled.

The wall times and the machine's load are in "Time, and the split loop".

### With the redesigned ring (runs of 2026-12-21)

The ring's redesign (doc/ring.md: a V-to-I feeding current legs, band
capacitor plates tied to their node when their bit is set, so that no plate
floats) was run in the loop bench at the three corners, 3.0 us after the
close, each `signoff sim signoff/hipq.toml loop --corner C` (schematic,
hipq.tloop at T_LOOP = 3.0 us), three at once with the machine also running
other simulations (load 4 to 8 on 8 cores):

| corner | lock_err_ps | ref_spur_dbc | power_mw | start's frequency error | fit_ferr_pct | agree_err_pct | settled after the close | per 100 ns | wall |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.58 | -75.85 | 15.97 | +0.017 % | 0.016 | 7.64 | 1.10 us | 64 s | 35.9 min |
| ss_hot | 0.78 | -76.96 | 15.41 | -0.017 % | 0.043 | 8.66 | 0.84 us | 51 s | 28.6 min |
| ff_cold | 2.11 | -72.14 | 16.59 | +0.003 % | 0.041 | 4.75 | 0.96 us | 72 s | 41.2 min |

The creep that the floating plates caused is gone: the fitted ring's
frequency at the settled control is within 0.043 % of the locked
transistors at every corner (the first cut: 0.16, 0.45 and 0.046 %), and
the model's response to the 1 ns step agrees within 8.7 % (the first cut:
36.8 % at ss_hot). Every loop settled by 1.10 us, so the run's length came
down to 2.2 us after the close (T_LOOP): 1.10 us + 40 reference cycles
(0.8 us) + 0.3 us to spare. Each 100 ns cost 51 to 72 s at that load, more
than the 40 to 48 s of the first cut's runs at load 3 to 5 below; the
share that the new ring's devices take and the share that is the
machine's load were not separated.

#### With the drawn ring, extracted (runs of 2026-12-21, 08:54)

Once signoff/hipq.toml gave the ring its layout, the loop bench simulates
the extracted ring (capacitance only; the V-to-I's gains at 0.88 of the
runs above, doc/failures/ring-extracted-kvco-high.md), 2.2 us after the
close, three at once with up to five other simulations:

| corner | lock_err_ps | ref_spur_dbc | power_mw | start's frequency error | fit_ferr_pct | agree_err_pct | band, vctl settled | settled after the close | static offset | wall |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.29 | -67.22 | 16.50 | +0.005 % | 0.029 | 5.74 | 27, +0.260 V | 0.84 us | -13.0 ps | 26.9 min |
| ss_hot | 3.80 | -68.68 | 15.86 | -0.009 % | 0.033 | 12.59 | 31, +0.441 V | 1.18 us | +29.7 ps | 21.1 min |
| ff_cold | 3.64 | -64.75 | 17.51 | +0.060 % | 0.016 | 11.25 | 19, +0.561 V | 1.18 us | +35.0 ps | 35.4 min |

Every corner locks, settled by 1.18 us with the 40 reference cycles of the
measure to spare. The model agrees within 12.6 % (row: 20 %), wider than
the 8.7 % of the schematic's runs above; the extracted ring locks at
larger control voltages at ss_hot and ff_cold, but what widens the gap was
not separated.

### Length, and whether it settled

"Settled" is the end of the first 20-cycle window from which every later
window's lock error is under 30 ps. The first runs were too short to show 40
reference cycles after that: tt settled 0.92 us after the close in a 1.5 us
run, ss_hot 1.36 us after it in a 2.0 us run. The run's length is therefore
2.4 us after the close (ss_hot's 1.36 us + 0.8 us + 0.24 us to spare), about
2.48 us in all with the open part. At that length tt settled at 1.24 us
and ff_cold at 1.14 us after the close (runs tt-2.4, ff_cold-2.4), both
with 40 cycles to spare, but ss_hot with the same cells (run ss_hot-2.4)
settled only at 1.98 us: 2.4 us does not cover ss_hot. It needs about
1.98 + 0.8 us and a margin, 3.0 us after the close, which was not run. The phase error's tail after 0.5 us fits
a + b exp(-t/tau) within 3.4 ps (tt) and 7.3 ps (ss_hot): tau = 0.53 us at
tt and 0.82 us at ss_hot, close to the filter's zero (R C1 = 29.5 kOhm x
26 pF = 0.77 us), tending to +4 ps (tt) and -45 ps (ss_hot). Those two end
values are extrapolations of the fit (runs tt-1.5 and ss_hot-2.0), not
measured offsets.

### Why the loop settles away from its preset (HIPQ design review, L10, P2)

The first cut settled 21 mV (tt) and 46 mV (ss_hot) of vctl away from its
preset; these runs settle 19.1 and 17.0 mV (tt), 44.7 mV (ss_hot) and
2.5 mV (ff_cold) below it. Three things add up, measured here (schematic):

1. **The ring keeps speeding up for microseconds after its start.** The band
   bank's off-bit MIM plates float; the ring's swing pumps them up through
   the off switches, so a band's frequency at fixed control rises: ring
   alone at tt, band 21, +0.3453 V: -313 ppm at 16 ns, +485 ppm at 96 ns,
   +1026 ppm at 336 ns, +1243 ppm at 576 ns, still rising. The start's vctl
   comes from ring runs measured 30 to 60 ns after their start, so the loop
   must take about 12 mV or more off it by the time it settles (failure
   note loop-ring-plate-creep). In the loop's own open part the same creep
   shows: the two halves of the open part differ by 377 ppm (tt) and
   1129 ppm (ss_hot), and f_open, the last 32 ns before the close, is
   already +274 ppm (tt) and +561 ppm (ss_hot). The creep rides on the
   switches' leakage: it is largest at ss_hot (125 C) and small at ff_cold
   (-40 C), where the loop settled only 2.5 mV from its preset.
2. **The ring follows the common mode, and the CMFB's is not the ring
   bench's.** Ring alone at tt, band 21: the control's common mode 10 mV
   above vdda/2 slows it by about 730 ppm, 10 mV below speeds it by about
   740 ppm: 74 ppm/mV, 0.74 of its differential gain (100 ppm/mV). The
   ring's strength devices take vcn on a pfet and vcp on an nfet, with
   unequal gains. The ring bench drives the
   common mode at exactly vdda/2; the loop's CMFB held it at 0.8975 V at tt
   with pump c94309edf3 (2.5 mV low: about +185 ppm, 1.9 mV of vctl),
   0.9021 V with pump 333ac518c7 (2.1 mV high: about -155 ppm), and 0.8633 V at ss_hot
   against 0.855 (8.3 mV high: about -600 ppm if the tt sensitivity holds
   there, which was not measured).
3. **C2 against the driven node.** The preset sets vcp, vcn and the C1 nodes
   equal; at the start the ring's kick couples into the 0.87 pF C2 node
   (vctl 2.5 mV low at 1 ns at tt) and it relaxes back through R with
   R C2 = 26 ns. This is over before the close and leaves no offset.

The leak across vctl is a fourth, separate effect: it flows through R from
C1, so C1 sits 2 I_leak R above vctl in steady state, but it does not move
the vctl that the ring needs. At the end of the runs C1 was still 10.3 mV
(tt) and 16.5 mV (ss_hot) above vctl, the loop's tail still discharging it.

What the loop bench should take from this: the start's frequency error
must be measured in the run (f_open, as here) and handed to the model, not
taken as zero; and the ring's creep, a ring fault, should be fixed in the
ring (a defined level on off-bit plates), after which the start error at
the close falls to the common-mode part.

### Static offset, up and dn pulses, drift (HIPQ design review, L2, L10)

Read at the pump's inputs and the PFD over the last 20 reference cycles.
Both pulses carry the PFD's reset pulse; their difference is the phase
error the pump sees. At tt (run tt-1.5) the loop ends at -14.0 ps with up
246 ps and dn 237 ps, still moving +15.6 ps over the last 20 cycles; its
tail fit tends to +4 ps. At ss_hot (run ss_hot-2.0) it ends at -103.5 ps
(up 263 ps, dn 372 ps) and still moves +30.8 ps over the last 20 cycles;
the fit tends to -45 ps (cp 333ac518c7), an estimated net current of about 28.6 uA x 45 ps / 20 ns =
64 nA pushing vctl up that the pump must return each cycle, three times the
plan's 20 nA (HIPQ architecture, the control window's leak). At ff_cold
(run ff_cold-2.4) it ends at -9.5 ps, up 176 ps and dn 163 ps, drifting
+0.3 ps: settled. At tt with the leaner PFD (run tt-2.4) it ends at
-23.0 ps, up 219 ps and dn 215 ps, drifting +7.7 ps. With that PFD
(eb309f7c16) the pump's pulses disagree with the edges at the PFD's inputs:
fb leads ref by 23.0 ps (tt) and 9.5 ps (ff_cold) while up is the wider
pulse by 4 ps and 13 ps, so the PFD's fb path is about 22 to 27 ps slower
than its ref path; with the earlier PFD (b59f03ee75) the two agreed within
6 ps (ss_hot: -103.5 ps against dn wider by 109 ps). That skew is a fixed
phase offset between ref and fb, not a leak. L10's creep is still there at ss_hot (the fit's tau is
0.82 us, the first cut's about 0.9 us), and most of it is the start:
+561 ppm at the close, and the ring's creep after it.

### ngspice options

A 181 ns piece of the tt deck (bypass=1; vntol 1e-5 with abstol 1e-11 and
reltol 2e-3) cut device-load time by 36 % (bypass) and Newton iterations by
16 % (the tolerances). The whole tt run with bypass=1, vntol=1e-5 and
abstol=1e-11 took 563 s against 1096 s with the defaults, but moved f_open
from +274 to +739 ppm, the static offset from -14.0 to -405.2 ps and the
spur from -57.4 to -46.4 dBc (lock error 10.22 against 11.07 ps): failure
note loop-fast-options. The run keeps ngspice's defaults. KLU was not tried
again (3 to 5 % on the first cut, HIPQ architecture, CI's time).

### Time, and the split loop

Measured wall time of the whole run (open part, 2.4 us closed), one
ngspice thread, with other simulations on the machine:

| run | simulated | wall | per 100 ns | load (8 cores) |
|---|---|---|---|---|
| tt-1.5 (PFD 174, divider 168 FETs) | 1.582 us | 1096 s | 69 s | about 7 |
| ss_hot-2.0 (as tt-1.5) | 2.081 us | 1015 s | 49 s | about 7 |
| ff_cold-2.4 (PFD 74, divider 162 FETs) | 2.482 us | 1197 s | 48 s | 3 to 5 |
| tt-2.4 (as ff_cold-2.4) | 2.482 us | 1001 s | 40 s | 2 to 3 |
| ss_hot-2.4 (as ff_cold-2.4) | 2.482 us | 1005 s | 40 s | about 3 |

At these loads a 2.4 us corner takes 17 to 20 minutes, the architecture's
target; the 3.0 us that ss_hot needs would take about 21 minutes at 40 s
per 100 ns, still under 30, so the split loop of the specification ("A
split loop") was not used. At the 80 to 130 s per 100 ns
that the architecture gives for a busy CI machine (HIPQ architecture, CI's
time), 2.48 us would take 33 to 54 minutes: if CI's own timing shows that,
the split is the step. Less simulated time comes first from the ring: with
its floating plates fixed, the start error at the close falls to the
common-mode part and the slow tail with it.

CI's clean-clone runs on the slowest machine of this kind then took 35 to
46 CPU minutes a corner for this run (HIPQ design review, T3), so CI's loop
bench now runs the split loop (top of this page), and this run is
`make loop-full`.
