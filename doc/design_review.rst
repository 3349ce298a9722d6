HIPQ review table
=================

The design was reviewed five times by readers who had no part in it: the
plan before any circuit (R1 to R10), the first loop once it locked (L1 to
L10), the revised plan and its work orders (P1 to P5), the drawn ring, the
logic and the model after they landed (T1 to T7), and the split loop, the
pump's ties, the flow and the documents beside a clean-clone CI run, with
the main job tried from a fresh clone (U1 to U5). These ids are those of
the HIPQ design review. D1 to D3 are the cases that held from a second
reading of the plan and the specification within the project. Each row gives
the failing case, the fix, and the bench row, test or run that covers it,
with its latest result and the run that made it. Figures at three corners
are given as tt / ss_hot / ff_cold. In the table "CI" is the clean-clone
``.ci/run`` of commit 98cb8ba (2026-12-22 16:06, 8 cores of a 2.0 GHz
machine of this kind, nothing else simulating; the clean-clone run of
79cdc82 at 17:01 read every value the same, and ``doc/datasheet.md`` is
generated from that later run), in which every bench
simulates the ring as extracted from its layout and the other blocks as
schematics, and cold start, relock, bandwidth and the logic's cases come
from the real-number model fitted from those blocks. Its figures of the ring, quad, jitter, bank, div,
pump and flow benches, and the model's cold start, relock and bandwidth,
are those of the clean-clone runs of e5fd6e6 (2026-12-21 23:47), c1cc01a
and bc4a08c (2026-12-22 01:21 and 04:07); the loop's spur, sign errors and
fit error and the model's tie agreement changed with U1 to U3, and their
figures here are the run of 98cb8ba's. An open item
is listed in ``signoff/pending`` under the key given, and CI prints it.

Severity:

- **high**: the design misses a row of the specification, fails to lock or
  hangs in a case it must handle, or CI cannot pass.
- **medium**: a budget or margin of the plan is missed, a check reads the
  design better than it is, or CI runs over its 30-minute aim.
- **low**: documents and style only.

.. list-table::
   :header-rows: 1
   :widths: 5 24 8 22 18 23

   * - id
     - failing case
     - severity
     - fix, or why none
     - covered by
     - result
   * - R1
     - The search keeps the highest band whose centre is under the target,
       up to a band step and a count low. A check of +-3 % at the centre gave
       CAL_FAIL for about a third of targets, always at ss_hot N = 16 and
       ff_cold N = 10.
     - high
     - CHECK counts the chosen band at both ends of the control window and
       passes if the counts bracket W with 2 % to spare, else one move toward
       the target, then CAL_FAIL (``rtl/hipq_seq.sv``). An end band whose
       counts bracket W closes (T1).
     - Model bench corner case on each corner's fit (row logic_corner): cold
       start at N = 10 to 16, targets between bands and 2.5 % inside band 0's
       bottom and band 31's top. Row cold_start.
     - Met. CI (model): logic_failures 0 / 0 / 0, cold start 17.18 / 16.16 /
       12.82 us against 20.
   * - R2
     - A two-flop synchroniser sampled ref at fb's aligned edge, so the watch
       fired after every lock. FREEZE held the divider and stopped fb, the
       watch's clock, so relock cycled through FREEZE and RESTART for ever.
     - high
     - A ref-clocked toggle flipping every second ref edge crosses into the
       fb domain, loss after 8 fb cycles without a change. The divider runs
       in FREEZE and the fb domain resets asynchronously
       (``rtl/hipq_refwatch.sv``, ``rtl/hipq_freeze.sv``).
     - Logic bench (row logic_bench): ref_loss checks in every state at 16
       return phases, locked_100us_no_false_loss,
       watch_healthy_ref_fb_20_170mhz, watch_stopped_ref_fb_20_170mhz. Row
       relock.
     - Met. CI: logic bench 26 of 26 checks pass (model at tt). Relock 2.12 /
       2.54 / 1.72 us against 4 (model). The 2.5 us stretch is missed at
       ss_hot.
   * - R3
     - With rstn released on ref edge k and en raised after k+1, the PFD
       missed ref k+1, caught fb and pumped a 19 ns dn pulse. Settling to
       30 ps took 6.4 time constants instead of 4.2.
     - medium
     - rstn and en rise on one ref edge (CLOSE in ``rtl/hipq_seq.sv``).
     - The model harness asserts it in every case at every corner. The
       relock case fails when the first pump pulse after a return is not
       under two ring periods (first_pulse_ns). Both count in logic_failures.
     - Met. CI (model): logic_failures 0 / 0 / 0. First pulse after the
       reference returns, least to greatest over N = 10 and 16 and 16
       return phases: 0.245 to 2.001 / 0.350 to 1.974 / 0.217 to 1.882 ns
       against two ring periods (4.0 ns at N = 10, 2.5 ns at N = 16).
   * - R4
     - N changed from 15 to 16 at 800 MHz into a running divider fired stuck,
       read as a loss of reference. The loop relocked on the old band 6.25 %
       away with vctl at the rail, and LOCKING waited for ever.
     - high
     - NDIV and BANDOVR are shadowed and applied by the sequencer in APPLY
       (en low, divider held, P and S loaded, then SEARCH, or CLOSE under the
       override). A stuck with the reference present is a loss of lock
       (``rtl/hipq_regs.sv``, ``rtl/hipq_seq.sv``).
     - Logic bench checks n_write_10_to_16, n_write_16_to_10,
       n_write_15_to_16, override_on, override_off and n17_refused. The
       sequence unit bench (``make seq-test``).
     - Met. CI: logic bench 26 of 26 checks pass (model at tt). Unit bench
       (row seq_bench): 0 of 190 checks fail on the RTL and on the netlist,
       and the two agree at every compared cycle (Icarus, ``doc/logic.md``).
   * - R5
     - A wrong band or an overshoot drives vctl past the window, where a
       latched ring can stop or fold back. fb stops, up stays on, and the
       loop sits dead in LOCKING, which had no exit.
     - high
     - LOCKING times out after 400 ref cycles to one more SEARCH, then
       CAL_FAIL. Lock needs a live fb (the heartbeat of
       ``rtl/hipq_fbcount.sv``). No band may stall or fold back out to either
       rail.
     - Ring bench row rail_stalls (every band out to both rails, every
       corner). Logic bench check ring_stall.
     - Met. CI: rail_stalls 0 / 0 / 0 (extracted), ring_stall passes (model).
       It failed before the heartbeat
       (``doc/failures/model-found-stall-false-lock.md``).
   * - R6
     - The planned filter gave 2.27 MHz and 1.55 dB at nominal. A beta
       multiplier's I x R spread from 0.78 to 1.37 over corners, which with
       the Kvco/N budget reached 3.6 MHz and 2.6 dB.
     - high
     - The pump's current is k vdda / R with the filter's resistor type.
       Kvco/f is held to +-20 %, the zero sits at crossover / 6, C2 = C1/30,
       crossover 1.3 MHz.
     - Pump deck cp_current (I x R over corners). Model rows bandwidth_min,
       bandwidth_max and peaking at every band calibration can choose, at
       the local slope of its lock point.
     - Met. cp_current (schematic, runs of 2026-12-21, ``doc/pump.md``):
       I x R 0.846 V at tt, -5.0 % at ss_hot, +5.2 % at ff_cold. CI (model):
       bandwidth 1.85 to 2.13 / 1.49 to 1.78 / 1.96 to 2.26 MHz, peaking
       1.00 / 0.97 / 1.17 dB.
   * - R7
     - The kit's cell delays put ss_hot near 0.72 and ff_cold near 1.3 of tt.
       380 to 1100 MHz at tt tops out near 780 to 825 MHz at ss_hot, before
       extraction takes another 20 to 55 %.
     - high
     - At least 330 to 1300 MHz at tt with wire estimates, near-geometric
       steps, each band covering a step + 5 % + 3 %. The ring was later
       redesigned for its layout (L4).
     - Ring bench rows range_low, range_high and band_overlap at every corner
       on the extracted ring. The drawn bench (``signoff/hipq_ring.toml``).
     - Met. CI (extracted): 211.3 to 1047.5 / 157.6 to 824.4 / 312.8 to
       1382.8 MHz, least overlap 8.76 % (ss_hot). Drawn bench (extracted, run
       of 2026-12-21 09:50): fmax 825.14 MHz at ss_hot. The top band's margin
       is T1's.
   * - R8
     - With the wider bank the search can visit about 1 GHz at ss_hot, where
       a static-latch prescaler stops, and fb reaches about 170 MHz at
       N = 10.
     - high
     - A TSPC 2/3 prescaler that counts to 1.3 x the fastest reachable
       frequency at each corner. fb is timed at 200 MHz in the flow.
     - Divider bench row divider_top (N = 10, 11, 15 and 16 at 1.3 x the
       ring's fastest frequency, every corner). The flow's slack rows.
     - Divider met. CI (extracted ring, schematic divider): 0 wrong counts at
       1444.8 / 1129.2 / 1896.1 MHz. Flow met (the stock OpenROAD flow,
       fb timed at 200 MHz, extracted routed logic; CI's run of bc4a08c):
       worst setup slack 0.3388 ns at slow, worst hold slack 0.1551 ns at
       fast, 0 routing violations.
   * - R9
     - 3.28 pF at 800 MHz is 8.5 mW of CV^2f. A fanout-4 taper, crowbar and
       the cdiv taps make 13 to 14.5 mW, and the total 19 to 20 mW against
       the 20 mW row.
     - medium
     - qbuf is budgeted at 14 mW with a final fanout near 6, the divider at
       0.8 mW and the ring at 2.5 mW, 18.5 mW in all.
     - Power row at tt (loop bench, ten transistor cycles). Each block's power
       in the loop's log.
     - Met. CI: 16.50 mW at tt. By block in ``make loop-full`` at tt (run of
       2026-12-21 22:27 on 4f820f7): qbuf with the lane loads 13.738 mW, ring
       2.074, divider 0.339, pump 0.190, bias 0.116, PFD 0.047. The logic
       adds 1.428 mW (flow, typical Liberty, vectorless estimate; CI's run of
       bc4a08c), 17.93 mW in all against the 20 mW goal (met).
   * - R10
     - About 450 devices at 50 steps a cycle make 4 us of loop about 200k
       steps, 15 to 45 minutes a corner. Separate loop and spur runs doubled
       it, block fits ran in every bench, and faults reran rows at every
       corner.
     - medium
     - One transistor loop a corner, then the split loop (T3). Bands batched
       in one ngspice process, fits at the fewest points that hold their
       figures, each quad sample in one ngspice process, faults aimed at
       short benches, pytest on every core, both configurations at once, and
       minutes at least twice each bench's time.
     - CI's time, printed by ``.ci/run``.
     - Open, listed (``ci_time``). The run of 35691b6 (2026-12-22 14:59,
       the first with the open start and the tie deck) took 2820 s, past the
       45-minute cap: its fault phase reran the logic bench for 414 s. With
       the watch's fault aimed at the short seq_bench, the run of 98cb8ba
       (16:06) took 2223 s, under the cap and 7 minutes over the 30-minute
       aim, and the run of 79cdc82 (17:01) 2339 s. With the ring_drift row
       the run of e896c7b (21:08) took 2782 s, past the cap; with the ring
       bench's corners started with the first eight benches the run of
       3b67f80 (21:57) took 2120 s
       (``doc/failures/ci-past-45-minutes-ring-drift.md``). The run of
       8d12399 (2026-12-23 09:09, an Intel Xeon 2.0 GHz machine) took
       2584 s, its ring bench at ff_cold 2025 s of 64 minutes, now 72
       (``doc/failures/ci-ring-bench-minutes-slower-machine.md``); the run
       of 6ecfd5c (10:06, the same machine) 2329 s, the ring bench at
       ff_cold 1888 s. Each bench's wall time is in ``doc/integration.md`` (CI's time),
       earlier runs in ``doc/failures/ci-past-45-minutes-split-loop.md``,
       ``doc/failures/ci-past-45-minutes-fault-phase.md`` and
       ``doc/failures/ring-bench-time.md``.
   * - L1
     - 10 mismatch samples at tt gave 7.3 deg at mean + 3 sigma against 5.
       Latch, first buffers and start stacks were minimum-size, and the
       stacks conducted at the crossing.
     - high
     - Devices sized for matching and the start stacks kept out of the
       crossing (now 0.4 % of the variance). Three resizings since
       (``doc/ring.md``, Quadrature). The cell's change is T4: the fourth
       attempt.
     - Quad bench (row quadrature), 30 samples at tt, and a second draw
       (``--seed 2``).
     - Open, listed (``hipq:spec:quadrature``), four attempts recorded.
       8.22 deg on the first cut, 9.21 on the redesigned schematic, 7.56 on
       the drawn ring in CI (extracted); 7.86 deg (mean 3.85, sigma 1.34; up to 7.24 at the ring's outputs and 2.43 from hipq_qbuf; run of 2026-12-22 20:55) with ``--seed 2``. The
       fourth attempt's ring met the row on its own drawing (3.91 and 4.89
       deg) but not Kvco/f, and was not adopted (T4).
   * - L2
     - The CMFB's 2 x 2 MOhm sense leaked 0.31 to 0.36 uA at the window's
       edge. At ff_cold the static offset of about 230 ps plus the reset
       pulse passed the wide threshold every cycle, so LOCKED never came and
       calibration ended in CAL_FAIL.
     - high
     - The common mode is sensed at MOS gates (``cells/hipq_cp.sch``), and
       wide measures the XOR of up and dn against 0.4 ns
       (``cells/hipq_pfd.sch``).
     - Pump deck cp_leak at both window ends and PFD deck pfd_phase, every
       corner. The loop's log (static offset). The model bench's case with
       the fitted leak reaching LOCKED (row logic_corner).
     - Met. cp_leak (schematic, runs of 2026-12-21): 3.10 / 3.62 / 3.55 nA
       against 20. pfd_phase (schematic): reset pulse 203.1 to 227.0 / 255.4
       to 288.0 / 158.2 to 178.0 ps, wide threshold 0.387 / 0.469 /
       0.306 ns, no dead zone. ``make loop-full`` (22:27, 4f820f7): static
       offset -13.00 / +29.58 / +35.90 ps. The leak case locks in CI.
   * - L3
     - The first ring counted 480 devices once m is counted (356 FET and 124
       MIM units) against 150 for the drawn ring. Merging units into wide
       devices moves each bit's weight.
     - high
     - The bank was redesigned for the count: one MIM a node a bit sized by
       area, one switch and one strength device a bit.
     - Row ring_devices (from the netlist that is simulated). The drawn
       bench's device count (``signoff/hipq_ring.toml``).
     - Met. 149 devices in CI's ring bench and in the drawn ring's
       extraction (drawn bench, run of 2026-12-21 09:50).
   * - L4
     - ss_hot topped out at 1063.6 MHz on the schematic, where 800 MHz already
       needed band 28 of 31. An extracted ring runs at 0.45 to 0.8 of its
       schematic, and the top band loses most.
     - high
     - Wire loads on the schematic with ss_hot's top band at least 25 % above
       800 MHz, then the ring drawn, the extraction ratio measured, the
       divider taken to 1.3 x the new top. Every bench of the models
       configuration simulates the extracted ring.
     - Ring bench range rows on the extracted ring. Drawn bench rows.
       ``scripts/ring_ratio.py``.
     - Met. Extracted over schematic: 0.90 at band 0 down to 0.75 at band 31
       at every corner (ring bench runs of 2026-12-21, ``doc/ring.md``).
       Drawn bench (extracted, 09:50): fmax 825.14 MHz at ss_hot, fmin
       312.93 MHz at ff_cold. CI: fmax 824.4 MHz at ss_hot.
   * - L5
     - The least local Kvco/f over -0.8 to -0.4 V was 0.058 / 0.055 / 0.064
       at band 0. With I x R at -4.9 % the loop gain fell to 0.52 to 0.55 and
       the bandwidth to 0.97 to 1.02 MHz against 1.2. The rows read only
       +-0.4 V.
     - high
     - A V-to-I stage feeds the ring's current legs and keeps the control
       devices in strong inversion over the window (P4). Rows and model use
       the local slope at every point.
     - Ring bench rows kvco_slope_low and kvco_slope_high (every band, whole
       window) and ctl_overdrive. The model's bandwidth and peaking at each
       lock point's slope.
     - Met at the three corners. CI (extracted): local Kvco/f 0.0925 to
       0.1164 / 0.0836 to 0.1045 / 0.0835 to 0.1151, least overdrive 0.180 /
       0.185 / 0.195 V. At sf 0.0788 (ring bench, extracted, run of
       2026-12-21 09:40): open, listed (``kvco_slope_sf``).
   * - L6
     - The loop bench ran 2.6 us of transistors in about 40 minutes a corner,
       and the band fault reran the 14-minute ring bench at every corner. A
       clean-clone run on a busy machine timed out the ring and loop benches
       at every corner (SIGNOFF ERROR).
     - high
     - The loop in one run with a 1 ns phase error and its start frequency
       measured. The PFD cut to 77 devices (was 178). The band fault on the
       bank bench's short row. Benches single-threaded, minutes at least
       twice their time. Then the split loop (T3).
     - CI's time and each bench's wall time from its log (``doc/integration.md``,
       CI's time).
     - Met. CI: the split loop bench took 854 / 754 / 1063 s with eight
       benches at once, within the 20 minutes a corner of the plan (HIPQ
       architecture, CI's time); 611 / 560 / 753 s in the run of e5fd6e6. The whole transistor loop took 42 / 33 /
       55 minutes a corner outside CI (``make loop-full``, 22:27 on 4f820f7).
   * - L7
     - ``ring_power.sp`` and ``ring_drift.sp`` loaded each phase with one MIM
       of mult = 4, which the kit's model uses only for mismatch. Each phase
       carried 200 fF, not 800, and qbuf's 7.26 mW sat under the loads' own
       8.5 mW of CV^2f.
     - medium
     - Four MIM instances a phase in every deck, and the figures corrected.
     - ``tests/test_lane_loads.py`` reads every deck in the tree.
     - Met. ring_power deck (tt, extracted ring, run of 2026-12-21): qbuf
       with the lane loads 13.65 mW. The test passes, and fails on the old
       decks.
   * - L8
     - The ring moves about 14 % at a fixed band and control between 1.71 V,
       125 C and 1.89 V, -40 C, against a band's reach of 13 to 16 % (D1). A
       lock held across the swing leaves the window.
     - high
     - None yet. The ring needs supply and temperature compensation (a
       regulated ring supply, or control devices biased against the drift)
       or a wider reach. Meanwhile a loss of lock in service leads back to a
       search.
     - ``benches/blocks/ring_drift.sp``. The sequence unit bench's loss of
       lock in LOCKED, and its lock held 10 us, then lost (the extra search
       granted again).
     - Open, listed (``hipq:spec:ring_drift``, ``held_band_drift``). The
       ring_drift deck now reads the held band's drift (row ring_drift, at
       most 5 % at tt): 11.40 % on the drawn ring (run of 2026-12-22
       19:01), 14.57 % on the fourth quadrature attempt's. A native-pair
       V-to-I held +-5.0 % at tt but lost Kvco/f over the poly corners
       (``doc/failures/ring-vi-control-overdrive-thresholds.md``). No model
       case yet calibrates at one end of the temperature range and holds
       lock at the other. Figures in ``doc/ring.md`` (Held band over supply
       and temperature).
   * - L9
     - Every cell was a Python device list with its schematic as a
       by-product. Block decks chose corners by commenting lines and named
       the kit's path on one machine, and two document folders existed.
     - low
     - The .sch files are the sources, edited as schematics with their
       reasons beside the devices, and the generators are gone. Block decks
       run by ``signoff sim`` at any corner. One ``doc/`` folder.
     - Read at the next review. ``make cells`` netlists each .sch with
       xschem.
     - Done. Not yet read by a review.
   * - L10
     - At ss_hot fb - ref still crept back with a time constant near 0.9 us
       when the bench stopped, so the 13.9 ps lock error was that creep. Most
       of the tail was a start frequency error (0.2 and 0.46 % at tt and
       ss_hot) that the model did not see.
     - medium
     - Off-bit plates tied to their node
       (``doc/failures/loop-ring-plate-creep.md``). The loop bench measures
       the ring's frequency before the close, and the model starts from the
       same phase and frequency error. The drift over the last 20 cycles is
       printed.
     - Rows model_agreement and fit_freq (loop bench). The loop's log
       (settling, drift). ``make loop-full``.
     - Met. CI: agreement 6.80 / 11.51 / 11.23 % against 20, fit_ferr_pct
       0.0328 / 0.0247 / 0.0153 against 0.1 (over the ten cycles started
       from the corrected control, U2). ``make loop-full`` (22:27,
       4f820f7): settled 0.86 / 1.18 / 1.20 us after the close, drift +1.91
       / +5.99 / +4.78 ps over the last 20 cycles.
   * - P1
     - 1.6 us of loop at 80 to 130 s per 100 ns is 21 to 35 minutes a corner
       before its fits. signoff runs one bench a core in row order with the
       faults last, and a bench's own parallel workers overload the machine.
     - high
     - The loop at 20 minutes a corner (a leaner PFD and divider), split past
       30. Benches single-threaded. The model's fault aimed at a row held at
       tt.
     - CI's time. The three faults in ``signoff/hipq.toml``.
     - Faults met. CI caught all three (on bank_bit_weights, pump_current
       and seq_bench; the watch's fault on logic_bench up to the run of
       35691b6). CI's time is open (R10).
   * - P2
     - The first cut settled 0.2 to 0.46 % of frequency from its preset. On a
       1 ns step that alone is 20 to 45 % of disagreement with the model,
       against the 20 % row.
     - high
     - The ring's frequency is measured before the close in the same run,
       and the model starts from the same phase and frequency error. A
       project row on the fitted ring's frequency at the lock point.
     - Rows model_agreement and fit_freq (loop bench).
     - Met. CI: agreement 6.80 / 11.51 / 11.23 %, fit_ferr_pct 0.0328 /
       0.0247 / 0.0153 against 0.1.
   * - P3
     - The logic bench runs at tt only, shares no results and commits no
       fits, yet R1 and L2 asked for cases on every corner's fit and on
       ff_cold's leak.
     - medium
     - The corner-bound cases (targets between bands and at the ends, the
       leak reaching lock, cold start) run in the model bench at every
       corner. The logic bench keeps the corner-free cases on a short tt fit
       of its own.
     - Rows logic_corner (model bench, every corner) and logic_bench (tt).
     - Met. CI (model): logic_failures 0 / 0 / 0, logic bench 26 of 26
       checks.
   * - P4
     - At vctl = -0.8 V both lvt control gates sat near 0.5 V against
       thresholds near 0.42 to 0.45 V. A window narrower than about 1.1 V
       cannot give the 14.4 % reach that ss_hot's steps need with 5 %
       overlap.
     - high
     - A V-to-I stage with each control device's least overdrive printed
       (at least 0.15 V). Quadrature aimed at 4 deg, since qbuf alone takes
       2.5. Ring power and phase noise joined the ring's targets.
     - Ring bench row ctl_overdrive. The ring_power deck. The jitter bench's
       ring L(1 MHz).
     - Overdrive met. CI (extracted): 0.180 / 0.185 / 0.195 V. Ring 2.08 mW
       at 800 MHz against 2.5 (ring_power, tt, extracted, run of
       2026-12-21). Ring L(1 MHz) at ss_hot: T6. Quadrature: L1 and T4.
   * - P5
     - 49 ideal capacitors sat in hipq_ring, 4 of them the 20 fF wires to
       qbuf that no layout replaces, inside the schematic that LVS compares.
       "Met or listed" let rows once met be parked.
     - medium
     - Between-block estimates moved to ``cells/hipq_analog.spice`` and the
       benches, inner ones to ``cells/hipq_ring_wires.spice``. The drawn
       bench loads the ring with qbuf's netlist. The layout key was set once
       drawn_fmax was met at ss_hot. Only rows never met are listed.
     - ``tests/test_ring_wire_nets.py`` (the include's ports equal the
       netlist's inner nets). LVS in ``signoff/hipq_ring.toml``.
     - Met. The schematic holds no ideal element (``doc/ring.md``). LVS
       matched and ``signoff/hipq_ring.toml`` passed in CI.
   * - T1
     - At ss_hot N = 16 can use band 31 alone, which read 65.7 counts in 64 at
       the tie against the check's 66. A count of 65 ended in CAL_FAIL about
       one window phase in four, and the model bench passed on the one phase
       it ran.
     - high
     - An end band whose counts bracket W closes, and LOCKING's time-out
       judges it (``rtl/hipq_seq.sv``, mirrored in ``hipq/loopgain.py``).
       Any N that can end in CAL_FAIL at some window phase counts in
       logic_failures. The top band's 6 % margin comes with the ring's
       redesign.
     - Row logic_corner at every corner. Logic bench checks
       end_top_short_margin_locks, end_bottom_short_margin_locks,
       cal_fail_just_above_band_top, cal_fail_just_below_band_bottom.
       ``tests/test_loopgain.py``.
     - Met. CI (model): logic_failures 0 / 0 / 0, and no N can end in
       CAL_FAIL. At ss_hot N = 16 closes on band 31 (65.74 counts) and
       cold-starts in 15.2 us. Band 31 has 2.7 % above 800 MHz at the tie
       against 6 %: open, listed (``ring_top_margin``).
   * - T2
     - The pump's tie at ss_hot reached 90 % in 757 ns with a 1181 ns tail
       (C1 through R), while the model kept one pole of 231.6 ns. The
       model's checks counted high, so its cold start and corner cases were
       optimistic.
     - medium
     - The ties drive the C1 nodes too (``cells/hipq_cp.sch``). The model's
       tie is two-node, fitted from the pump's tie run (``hipq/tie.py``).
       A project row compares the two.
     - Row tie_agreement (model bench, every corner). Pump bench (row
       pump_current at tt). Pump deck cp_pre.
     - Met. CI: tie_count_err 0.0010 / 0.0020 / 0.0001 counts against 0.3
       on the tie deck, a transistor record that the fit never reads (U3;
       the row read 0.0000 on the fit's own record before),
       pump_current 28.81 uA (schematic). T2's single-pole tie fails the
       row on a recorded tt sequence (1.37 counts). cp_pre (schematic, runs
       of 2026-12-21): a 10 to 11 step within 1 % in 0.156 us and 0.1 % in
       0.234 us at tt.
   * - T3
     - On a slow machine the transistor loop took 40 to 46 CPU minutes a
       corner, and CI ran about 100 of the 120 minutes a landing allows. It
       ended SIGNOFF FAIL with the loop bench at ff_cold past its 72 minutes
       and the logic bench past its 12.
     - high
     - The split loop in CI (``benches/pll.py``, ``hipq/split.py``): a
       settling run with a fitted behavioural ring and divider, then ten
       reference cycles on transistors alone. ``make loop-full`` outside
       CI. Each bench's fits cut to the points its rows need.
     - Loop bench rows lock_typical, lock_corners, model_agreement,
       ref_spur, power, fit_freq, count_errors, sign_errors. CI's time.
     - Met. CI: lock_err_ps 2.28 / 4.54 / 3.02, spur -77.80 / -78.14 /
       -75.29 dBc (detrended, U1), power 16.50 / 15.86 / 17.51 mW, count
       and sign errors 0. ``make -j3 loop-full`` (64e7b2f, 2026-12-22
       06:57): lock 1.605 / 3.424 / 5.163 ps, spur -71.03 / -85.06 / -68.59
       dBc. CI's time: R10.
   * - T4
     - 7.57 deg at mean + 3 sigma of 30 samples at tt on the drawn ring. The
       inverter pfets hold 56 % of the variance at little overdrive, and
       sizes trade against Kvco/f, range and power.
     - high
     - The fourth attempt (``doc/ring.md``, Quadrature, Fourth attempt):
       candidates first, on the schematic with the drawing's node wiring
       (sources split per cell 5.94 deg, a source a side starved, the cell
       scaled by 3 4.79, interpolating first buffers 6.24 to 7.85, against
       8.38 on the same bench), then the split cell scaled by 3, drawn (147
       devices, DRC clean, LVS matched). Not adopted: its local Kvco/f left
       0.08 to 0.12 at every corner, and a retune of gains, headroom and RB
       did not bring it back. Kept as ``doc/ring-fourth-attempt.patch``.
     - Quad bench, 30 samples at tt with seeds 1 to 30 and with
       ``--seed 2``, on the drawn ring and on the fourth attempt's drawing;
       ring bench at tt, ss_hot and ff_cold on the latter (runs of
       2026-12-22 20:27 to 20:50).
     - Open, listed (``hipq:spec:quadrature``). CI (extracted): 7.56 deg
       (mean 3.20, sigma 1.45), up to 7.55 at the ring's outputs and 2.10
       from qbuf; 7.86 deg (mean 3.85, sigma 1.34; up to 7.24 at the ring's outputs and 2.43 from hipq_qbuf; run of 2026-12-22 20:55) with ``--seed 2``. The fourth attempt's drawing:
       3.91 and 4.89 deg, local Kvco/f 0.0959 to 0.1425 (tt), 0.0902 to
       0.1236 (ss_hot), 0.0930 to 0.1491 (ff_cold). Failure notes
       ``ring-quad-interpolating-buffers.md``,
       ``ring-split-source-per-side-starved.md``,
       ``ring-split-cell-kvco.md``, ``layout-ring-via-off-grid.md``.
   * - T5
     - At ss, 1.71 V, -40 C with high R and C the ring read fmax 737.7 MHz
       against 800, least local Kvco/f 0.0696 and -0.055 V of control
       overdrive. At ff, 1.71 V, 125 C with low R and C the least local
       Kvco/f fell to 0.0673. No crossing had been run.
     - high
     - Every crossing run and tabled (``benches/corners.toml``,
       ``doc/corners.md``). The ring's redesign is to hold its range,
       Kvco/f and overdrive there.
     - Each block's shortest bench at the crossings of
       ``benches/corners.toml`` (the pump's at four of the six), single runs
       of 2026-12-21.
     - Bias, PFD, pump, divider and qbuf hold (schematic; the pump's I x R
       -7.0 % at ss_cold, at its budget's edge). The ring (extracted) misses
       fmax at ss_cold (758.0 MHz) and Kvco/f at ff_hot and with the
       passives crossed: open, listed (``ring_crossing_ss_cold``,
       ``ring_crossing_ff_hot``, ``ring_crossing_passives``).
   * - T6
     - The jitter bench shaped the noise with the nominal filter, not
       ss_hot's fitted 33.9 kOhm and 29.2 pF, and checked calibration at
       +-0.8 V rather than at the ties.
     - medium
     - The corner's fitted filter and the tie levels, with calibration read
       through ``hipq/loopgain.py``'s mirror of the check.
     - Jitter bench at ss_hot (rows jitter and jitter_stretch).
     - Row met. CI (estimate, extracted ring): rj_ps 9.461 against 12, the
       9 ps stretch missed. Ring L(1 MHz) -92.36 dBc/Hz against the -94
       budget: open, listed (``ring_phase_noise``).
   * - T7
     - The results claimed that every cold start passes (T1) and that
       quadrature was not measured (7.57 was), kept a stale results section,
       and the specification's review table did not exist.
     - low
     - One ``doc/`` folder, this table, and the results read against the run
       each names.
     - Read at the next review.
     - The results were read against CI line by line. This table replaces
       the two earlier review files.
   * - U1
     - The ten-cycle run's spur read its own phase drift: fb - ref moved 30
       to 60 ps over the 200 ns window, and a rectangular transform of the
       edges put that ramp into the 50 MHz sidebands (a noiseless 800 MHz
       clock with a 40 ps ramp read -49.9 dBc). The -49.4 / -59.9 / -53.8
       dBc of CI's run of 4cc254f were that leak; a real spur below about -50 dBc was invisible.
     - medium
     - ``hipq.measure.ref_spur_dbc`` removes the edges' slow phase trend (a
       cubic fit of the edge-time deviations over the window) before the
       sidebands are taken (``doc/failures/loop-split-spur-window-leak.md``).
     - Loop bench row ref_spur. ``tests/test_measure.py``: a pure ramp
       reads below -100 dBc; a planted 50 MHz phase modulation reads
       20 log10(beta/2) within 0.5 dB alone and on a 60 ps ramp; a garbled
       or short record fails.
     - Met. CI: -77.80 / -78.14 / -75.29 dBc, detrended (ten cycles,
       extracted ring, other blocks schematic), as the runs of 8722aea;
       ``make loop-full`` (64e7b2f): -71.03 / -85.06 / -68.59 dBc. The 6.7 to 6.9 dB between them is
       explained in ``doc/loop.md`` (Results).
   * - U2
     - The ten-cycle run started 35 ps off the settling run's lock with its
       ring 0.02 to 0.03 % off the fit's, so the ring's offset drifted the
       phase by more than the kick; sign_errors read only the pump's first
       cycle, and the ring was never judged in the loop.
     - medium
     - An open start of the transistor ring (45 ns) measures its offset from
       the fit, and the ten cycles start from the control corrected for it.
       sign_errors counts four checks: the pump's two, ck0's frequency move
       over the last 4 cycles against the open ones, and fb - ref after ten
       cycles at least 5 ps closer than the kick (``hipq/split.py``,
       ``doc/loop.md``).
     - Loop bench row sign_errors. ``tests/test_split.py``: a ring that
       answers with the wrong sign, and one that does not move, each count
       a sign error, for either kick. Both kicks at tt (runs outside CI).
     - Met. CI: sign_errors 0 / 0 / 0. Runs of 8722aea: sign_errors 0 at tt, ss_hot,
       ff_cold and with the kick of -35 ps at tt; the ring's move +57.9 /
       +191.1 / +80.1 ppm and -78.9 ppm with the negative kick. At ss_hot
       the phase check held by 3 ps, and the negative kick was run at tt
       only.
   * - U3
     - tie_agreement compared the tie fit with the pump record it was fitted
       to, over 0.64 to 1.92 us after each change, where both had settled:
       0.0000 counts at every corner, and T2's single-pole tie would have
       read about 0.11 against 0.3.
     - medium
     - The row reads the tie deck (``hipq.fit.tie_deck``), a transistor
       record that the fit never reads: the sequencer's run of the ties
       from the filter held at -0.8 V, a search's 01 held 1 us, the check's
       11 and 10, the close's 01, with windows from the close's wait (0.16
       to 0.80 us) and the check's (0.64 to 1.92 us).
     - Row tie_agreement (model bench, every corner).
       ``tests/test_tie.py``: the single-pole tie of 231.6 ns fails the
       row's limit on a recorded tt sequence (``tests/cases/tie/``), the
       two-node fit passes.
     - Met. CI: tie_count_err 0.0010 / 0.0020 / 0.0001 counts against 0.3 on the tie deck. The single-pole tie reads 1.37 counts on the tt
       record (1.12 to 1.42 at the corners, model bench runs of f2e3c26)
       against 0.3.
   * - U4
     - R3's result cited first pump pulses from runs of 2026-12-20, before
       the two-node tie and the drawn ring's fits.
     - low
     - The model bench prints the first pulse after restart at each corner
       (first_pulse_ns_min and first_pulse_ns_max), and R3 cites CI's.
     - Model bench, every corner.
     - Done. R3 cites CI's figures.
   * - U5
     - ``make lock``, the main job, stopped after 6 s on a fresh clone with
       "there is no file build/layout/hipq_ring.gds" on every row: its
       target built the cells but not the layout that the loop's rows
       read, and README's commands did not name it.
     - high
     - ``make lock`` depends on the layout's build; README's commands open
       with it (``doc/failures/make-lock-fresh-clone-no-layout.md``).
     - ``tests/test_makefile.py``: the dry run of ``make lock`` on a clean
       tree includes the layout's build, and a Makefile without it is
       caught. A fresh-clone run of ``make lock``.
     - Met. Fresh clone of a51a6a8 with an empty HOME (2026-12-22 06:55):
       ``make lock`` ended in 256 s, exit 0. Fresh clone of 98cb8ba with
       an empty HOME (16:45, nothing else running): 510 s, exit 0, every
       loop row met at tt. Fresh clone of 6ecfd5c with an empty HOME
       (2026-12-23 09:53, nothing else running): 755 s, exit 0, every loop
       row met at tt.
   * - D1
     - First cut, schematic, tt: band 19, kept at 1.89 V, -40 C for 800 MHz,
       reached 684.5 MHz at vctl = +0.8 V when held at 1.71 V, 125 C (14.4 %
       short), and the reverse 880.8 MHz at -0.8 V (10.1 % over). Every row
       calibrates and runs at one corner, so none sees it.
     - high
     - As L8.
     - As L8.
     - Open, listed (``held_band_drift``). No run on the redesigned ring is
       recorded.
   * - D2
     - Two inverting cells make an even number of inversions for a
       common-mode signal, so cell 1 high on both sides with cell 2 low on
       both holds itself. The first complete bank held there at band 31 on
       tt (``doc/failures/ring-cm-start.md``).
     - high
     - Start stacks on each ring node conduct only in that state and pull
       the cell into the latch's high-gain region (``doc/ring.md``,
       Start-up).
     - Ring bench row ring_start: every band from the common-mode state and
       six bands from a 250 ns supply ramp, every corner.
     - Met. CI (extracted): start_fails 0 / 0 / 0.
   * - D3
     - A toggle flipping on every ref edge is a 25 MHz square wave. fb near
       25 MHz (a slow band at N = 16 early in the search) samples it at
       nearly one phase for many cycles, the 8-cycle watch flags a loss with
       a good reference, and FREEZE sends SEARCH back to the same code.
     - high
     - The toggle flips every second ref edge (12.5 MHz), and the 8-cycle
       limit stays (``rtl/hipq_refwatch.sv``).
     - Logic bench checks watch_healthy_ref_fb_20_170mhz and
       watch_stopped_ref_fb_20_170mhz. The planted fault
       ``tests/faults/logic_watch_toggle_every_edge.patch`` on row
       seq_bench (the logic's unit bench on the RTL and the netlist; on
       row logic_bench up to the run of 35691b6, which reran a seven-minute
       bench after the spec phase).
     - Met. CI: both checks pass (model at tt), and the fault makes
       seq_bench fail (run of 98cb8ba, 99 s). It made logic_bench fail in every clean-clone
       run from e5fd6e6 to 35691b6.
