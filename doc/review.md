# HIPQ review table

Each finding of the design review of the plan (HIPQ design review, the table
of findings R1 to R10), of its review of the first loop (L1 to L10) and of
its review of the drawn ring, the logic and the model (T1 to T7), the
test or run of this project that covers it, and its result now. A finding
whose part is not built yet names the part it comes with; that part is on
signoff/pending. Figures name their run; "CI" is the clean-clone run that
README's results come from.

| id | finding | test or run | result |
|---|---|---|---|
| R1 | the band check rejected good bands | CHECK counts at both ends of the window with 2 % to spare and one move (rtl/hipq_seq.sv); the model bench's corner case at every corner's fit: cold start at N = 10 to 16, targets between bands, at band 0's low end and band 31's top; cold_start row | CI: cold start met at every corner (17.42 / 19.44 / 12.50 us at tt / ss_hot / ff_cold, model); targets between bands lock; the targets 2.5 % inside band 0's low end and band 31's top ended in CAL_FAIL at some corners (the check's count of 64 resolves 1.6 %, doc/failures/logic-check-band-end-quantised.md); with the end-code rule (an end code whose counts bracket W closes, HIPQ design review, T1) they lock at every corner: logic_failures 0 / 0 / 0 at tt / ss_hot / ff_cold (model bench, single `signoff sim` runs of 2026-12-21, extracted ring, model), no N that can end in CAL_FAIL at any window phase |
| R2 | the loss-of-reference watch was blind in lock and lost its clock | the watch: a ref toggle flipping every second ref edge, 8 fb cycles without change (rtl/hipq_refwatch.sv); logic bench checks ref_loss_* (every state, 16 return phases), locked_100us_no_false_loss, watch_healthy_ref_fb_20_170mhz, watch_stopped_ref_fb_20_170mhz; relock row | CI: logic bench failures = 0 (22 checks pass, at tt); relock 2.18 / 2.44 / 1.78 us (model) |
| R3 | restart and pump enable a cycle apart mis-paired the PFD's first edges | rstn and en rise on one ref edge (rtl/hipq_seq.sv); the harness asserts it in every case, and the relock case prints the first pump pulse after a restart against two ring periods | CI: no assertion failed in any case at any corner (model bench logs); first pulse 0.3 to 1.9 ns against 2.5 to 4 ns |
| R4 | writing N or the band override while locked hung the loop | NDIV and BANDOVR shadowed and applied by the sequencer (rtl/hipq_regs.sv); logic bench checks n_write_10_to_16, n_write_16_to_10, n_write_15_to_16, override_on, override_off, n17_refused | CI: logic bench failures = 0 (every named check passes, at tt) |
| R5 | LOCKING had no exit; the ring was checked only inside the window | ring bench row rail_stalls (every band out to both rails); LOCKING's time-out and one more search; lock needs a live fb (rtl/hipq_fbcount.sv heartbeat); logic bench check ring_stall | CI: 0 stalls at every corner; ring_stall passes (it failed before the heartbeat: doc/failures/model-found-stall-false-lock.md) |
| R6 | the loop gain spread too far for bandwidth and peaking | pump deck cp_current (I x R over corners); model rows bandwidth_min, bandwidth_max, peaking at every band calibration can choose for every N, at the local slope of its lock point | cp_current (schematic): I x R 0.848 V at tt, -5.0 % at ss_hot, +5.1 % at ff_cold (doc/pump.md); CI (model): bandwidth 1.60-1.96 / 1.39-1.97 / 1.75-2.04 MHz, peaking at most 1.10 / 1.02 / 1.27 dB at tt / ss_hot / ff_cold |
| R7 | the band span was too narrow for the kit's corners and for layout | ring bench rows range_low, range_high, band_overlap at every corner on the schematic; the extracted ring later | CI (schematic): 285.6 to 1417.5 MHz at tt, 185.8 to 1066.6 at ss_hot, 442.8 to 1872.2 at ff_cold, least overlap 6.19 %; the extracted ring comes with the layout (pending: cell_hipq_ring_layout) |
| R8 | the divider and the fb clock had to follow the wider span | divider bench row divider_top at 1.3 x the ring's fastest frequency, every corner; the flow's slack rows with fb at 200 MHz | CI (schematic): 0 wrong counts at 1919.2, 1442.6 and 2527.0 MHz; the flow bench (stock OpenROAD flow, fb timed at 200 MHz; `signoff sim` at tt, run of 2026-12-22 03:30): worst setup slack 0.339 ns at slow, worst hold slack 0.155 ns at fast, 0 routing violations (doc/logic.md, Place and route) |
| R9 | the quadrature buffers were under-budgeted | power row at tt from the loop bench, each block's power in its log | CI (schematic, loop bench at tt): 15.70 mW, of which qbuf with the lane loads 13.74, ring 1.27, divider 0.34, pump 0.19, bias 0.12, PFD 0.05 |
| R10 | CI could not meet 30 minutes | bands batched in one ngspice process, minutes budgets at least twice each bench's time, faults aimed at short rows; .ci/run prints each configuration's time | the split loop in CI (T3); fits at the fewest points that hold their figures; each sample of the quad bench in one ngspice process; pytest on every core; the two configurations at once. CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s): pytest 78 s, signoff/hipq.toml 1982 s (spec 1588 s, faults 394 s), signoff/hipq_ring.toml 240 s beside it: under the 45-minute cap, over the 30-minute aim (ci_time, listed). Wall times a corner (tt / ss_hot / ff_cold): ring 954 / 736 / 977 s, model 855 / 916 / 1010 s, loop (split) 611 / 560 / 753 s, div 133 / 137 / 128 s, bank 51 / 45 / 73 s; quad 23 s a sample on average, 29 s at most (30 samples); jitter 787 s at ss_hot; logic 425 s at tt (390 s again under the watch fault); pump 51 s at tt; drawn (hipq_ring.toml, one core) 87 / 155 / 136 s. Every bench's minutes is at least twice these (ring 48, model 60, loop 90, jitter 60, logic 36, div 20, bank 8, quad 8, pump 8, drawn 10). A second clean-clone run of the final commit (9ca352f, 2026-12-22 00:26; docs, pending text and the drawn bench's minutes changed since) read every figure the same in 2369 s (pytest 89 s, hipq.toml 2268 s: spec 1850 s, faults 416 s; hipq_ring.toml 303 s beside it): ring 1164 / 773 / 1060 s, model 973 / 1026 / 1260 s, loop 790 / 703 / 892 s, jitter 1009 s, logic 462 s, quad 28 s a sample at most, drawn 105 / 206 / 178 s, every one under half its minutes. A third, of c1cc01a (2026-12-22 01:21; the logic and loop benches count a calibration that can end in CAL_FAIL), read every figure the same in 2271 s (pytest 80 s, hipq.toml 2177 s: spec 1803 s, faults 373 s; hipq_ring.toml 280 s): ring 1186 / 822 / 1036 s, model 1053 / 1058 / 1257 s, loop 767 / 668 / 923 s, jitter 1049 s, logic 437 s, quad 45 s a sample at most, drawn 265 / 105 / 89 s (drawn's minutes now 15). The previous clean-clone run (4f820f7, 20:50) spent 2481 s in its spec phase alone (model 1571 to 1823 s, ring 1003 to 1797 s, quad up to 149 s a sample; doc/failures/ci-past-45-minutes-split-loop.md). The runs of the morning (2953, 2879, 3291 s, a faster machine of the kind) are in the history of this table |
| L1 | quadrature misses its row | quad bench, 30 samples at tt (benches/quad.py, row quadrature) | built; missed: 8.22 deg on the first cut, 9.21 on the redesigned ring's schematic, 7.57 on the drawn ring extracted (mean + 3 sigma, runs of 2026-12-21; the last in the models configuration); start stacks no longer conduct at the crossing (0.4 % of the variance); the inverter pfets hold 56 %; three resizings recorded in doc/ring.md (Quadrature); listed (hipq:spec:quadrature) |
| L2 | lock detection fails in part of the window | pump: common mode sensed at MOS gates (cells/hipq_cp.sch); cp_leak deck at both window ends at every corner; PFD: wide on the XOR of up and dn against 0.4 ns (cells/hipq_pfd.sch), pfd_phase deck; the loop bench's log (static offset, up and dn widths); the model bench's corner case with the fitted leak reaching LOCKED | cp_leak (schematic): 3.08 / 3.10 / 3.55 nA at tt / ss_hot / ff_cold against 20 nA; pfd_phase (schematic): reset pulse 203-227 / 255-288 / 158-178 ps, wide threshold 0.387 / 0.469 / 0.306 ns on the XOR, no dead zone; CI (loop bench, last 20 cycles): static offset -13 / -111 / -8 ps, up / dn 227 / 211, 258 / 347, 178 / 163 ps at tt / ss_hot / ff_cold (ss_hot's offset is the loop pulling against the ring's creep, L10); the leak case reaches LOCKED at every corner |
| L3 | the ring has 480 devices as extraction counts them | a project row on the device count from the simulated netlist (ring_devices), then the drawn ring's row (drawn_devices) | redesigned: 149 devices in the extracted layout, counted from the netlist that every bench simulates (ring bench, models configuration; drawn bench, signoff/hipq_ring.toml: met, runs of 2026-12-21) |
| L4 | the ring's range does not survive extraction | floorplan wire loads, the extraction ratio on a first placement, the drawn ring's range rows | the extraction ratio measured on a first rough wiring and on the whole drawing (0.90 at band 0 down to 0.75 at band 31 against the schematic with its estimates, every band at each corner in doc/ring.md, Results); drawn_fmax 825.1 MHz at ss_hot, drawn_fmin 312.9 MHz at ff_cold (extracted, met); the models configuration simulates the extracted ring in every bench: ring fmax 824.5 MHz at ss_hot, the loop locks at every corner (runs of 2026-12-21) |
| L5 | Kvco/f collapses at the low end of the window | ring bench rows kvco_slope_low and kvco_slope_high (least and greatest local slope over the whole window, every band) and ctl_overdrive; the model's bandwidth and peaking at each lock point's local slope | a V-to-I stage feeds the ring's current legs: local slope on the extracted ring 0.0925 to 0.1172 (tt), 0.0837 to 0.1048 (ss_hot), 0.0836 to 0.1141 (ff_cold), control devices' least overdrive 0.180 to 0.195 V (ring bench, models configuration, runs of 2026-12-21); at sf 0.0788 (listed: kvco_slope_sf) |
| L6 | CI at 55 minutes, the loop not split | the loop in one run with a 1 ns phase error and its start frequency measured, no held runs; PFD in 77 devices (was 178); the ring bench in about 4 minutes a corner; the band fault on the bank bench's short row; every bench single-threaded with minutes at least twice its time | split as the specification allows (T3): CI's loop bench runs the settling run and ten transistor cycles, 9.3 / 10.2 / 12.6 minutes at tt / ss_hot / ff_cold in CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s), within the architecture's 15 minutes a corner; the whole transistor loop (`make loop-full`) took 42 / 33 / 55 minutes a corner outside CI (doc/loop.md); CI's time in R10 |
| L7 | a figure in the ring's notes was untrue (one MIM of mult = 4 a phase) | four MIM instances a phase in every deck; tests/test_lane_loads.py reads every deck in the tree | qbuf with the lane loads at tt 13.65 mW (ring_power.sp, schematic; was 7.26); the test passes and fails on the old decks |
| L8 | a held band does not survive the supply and temperature swing | listed (held_band_drift); the logic bench's loss of lock in LOCKED restarts | open: comes after the flow (pending: held_band_drift) |
| L9 | circuits lived in generators | the generators and `make schematics` are gone; the .sch files are the sources with their reasons beside the devices; design decks are plain decks run by `signoff sim` at any corner (benches/corners.toml adds ss, ff, sf, fs); one doc/ folder | done in this landing |
| L10 | at ss_hot the loop was still creeping when the bench stopped | the loop bench measures the ring's frequency before closing in the same run, starts the model from the same phase and frequency error, prints the drift of fb - ref over its last 20 cycles; relock judged on the model's tail; model_agreement row | CI (loop bench): start's frequency error +0.017 / -0.014 / +0.042 %, settled 1.24 / 1.36 / 1.14 us after the close with 40 cycles to spare, drift of fb - ref over the last 20 cycles +6.6 / +14.6 / +0.2 ps; the model agrees within 8.6 / 36.8 / 8.0 % of the step (ss_hot missed, listed: model_agreement) and the fitted ring within 0.16 / 0.45 / 0.046 % (fit_freq, listed) (doc/loop.md: the band bank's floating off-bit plates creep the ring's frequency up for microseconds after a start) |
| T1 | calibration at 800 MHz and ss_hot was a coin toss: band 31, the only one N = 16 can use, reaches 65.7 counts at the tie against the check's 66, and a count of 65 ended in CAL_FAIL | the end-code rule (rtl/hipq_seq.sv: band 0 or 31 whose two counts bracket W closes even when a margin is short for want of a neighbour; LOCKING's time-out judges it), mirrored in hipq.loopgain; the sequencer's unit bench cases and the logic bench checks end_top_short_margin_locks, end_bottom_short_margin_locks, cal_fail_just_above_band_top, cal_fail_just_below_band_bottom; the model bench counts under logic_failures every N from 10 to 16 whose calibration can end in CAL_FAIL at any window phase, at every corner | CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s): logic_failures 0 / 0 / 0 at tt / ss_hot / ff_cold, "no N can end in CAL_FAIL" at each; at ss_hot N = 16 calibrates on band 31 (the tie reads 65.74 counts) and cold-starts in 15.2 us; logic bench 26 of 26 checks pass. The top band's 6 % margin comes with the ring's redesign (listed: ring_top_margin) |
| T2 | the model's presets settled faster than the circuit's (C1 followed through R with a 0.9 to 1.2 us tail; the model one pole) | the ties drive the filter's C1 nodes too (an 8 kOhm ladder with an lvt middle tap, cells/hipq_cp.sch); the model's tie is two-node (model/hipq_lf_m.sv), its three resistances fitted from the pump bench's tie run (hipq.tie); project row tie_agreement: the model's check counts against the transistors' over the count window, every corner; the pump bench (row pump_current) | CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s): tie_count_err 0.0000 counts at tt, ss_hot and ff_cold (at most 0.3); at tt the ties settle within 1 % in 157 ns and 0.1 % in 234 ns, 0.0003 mV off at 0.64 us after the tie (pump bench; the crossings in doc/pump.md); pump_current 28.81 uA at trim 2 (doc/pump.md: the crossings) |
| T3 | CI no longer fitted a landing on every machine of this kind | the split loop (benches/pll.py loop, hipq/split.py): the settling run and ten transistor cycles from its end, rows count_errors and sign_errors; `make loop-full` outside CI; each bench's fits cut to the points its rows need; CI's time table | CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s): lock_err_ps 2.28 / 4.54 / 3.02 and agree_err_pct 6.80 / 11.51 / 11.23 (settling run), ref_spur_dbc -49.4 / -59.9 / -53.8, power_mw 16.50 / 15.85 / 17.51, count and sign errors 0 (ten cycles), at tt / ss_hot / ff_cold; `make loop-full` on 4f820f7: lock 1.71 / 3.81 / 5.02 ps, spur -67.6 / -68.7 / -66.2 dBc, power 16.50 / 15.86 / 17.51 mW in 42 / 33 / 55 minutes (doc/loop.md); each bench's wall time in R10 |
| T4 | quadrature misses after three resizings | quad bench, 30 samples at tt (row quadrature); the cell's change comes with the ring's redesign, the next work | CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s): 7.56 deg at mean + 3 sigma (mean 3.20, sigma 1.45; up to 7.55 at the ring's outputs, 2.10 from qbuf), a sample in 23 s (one ngspice process a sample); listed (hipq:spec:quadrature); a second draw not run |
| T5 | the ring missed its range at the slow and cold crossing, never run | benches/corners.toml's crossings (ss_cold, ff_hot, ss_lowrc, ff_highrc and two more); each block's shortest bench there, tabled in doc/corners.md | bias, PFD, divider and qbuf hold their figures at every crossing (doc/corners.md), and the pump works at each (doc/pump.md, Corner crossings: I x R -7.0 % at ss_cold, at its budget's edge; the middle tap's miss at ss_cold mended and kept as a case), single runs of 2026-12-21; the ring misses at the slow and cold crossing (fmax 758.0 MHz), loses Kvco/f at the fast and hot one and with the passives crossed: listed (ring_crossing_ss_cold, ring_crossing_ff_hot, ring_crossing_passives) for the ring's redesign |
| T6 | the jitter estimate used another loop than the rows judge | the jitter bench takes the corner's fitted filter (hipq.fit.measure_filter) and the tie levels from the pump's operating point, and reads calibration through hipq.loopgain's mirror of the check | CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s): rj_ps 9.461 at ss_hot (at most 12; the stretch 9 missed), ring L(1 MHz) -92.36 dBc/Hz (budget -94, listed: ring_phase_noise); an estimate |
| T7 | documents claimed more than the runs show | README's results read against the run each names: this table's CI run, `make loop-full`'s runs, the single runs named beside their figures; the stale results section removed; the documents in one doc/ folder with the table in the specification's form come with the flow, the next work | README, Results, read against CI (clean-clone run of 2026-12-21 23:47, commit e5fd6e6, 2074 s) line by line |
