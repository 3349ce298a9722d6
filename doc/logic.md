# hipq_ctrl: the control logic

Synthesisable SystemVerilog in rtl/, one module a file, synthesised to
sky130_fd_sc_hd. It follows HIPQ architecture, Logic, the design review's
findings R1 to R5 and L2, and the watch rule of the second review ("Logic,
when it is built" in doc/integration.md). Its pins and registers are those
of doc/integration.md, "hipq_ctrl (the logic)", unchanged.

| file | module | what it is |
|---|---|---|
| rtl/hipq_ctrl.sv | hipq_ctrl | top: resets, synchronisers, the blocks below |
| rtl/hipq_seq.sv | hipq_seq | the sequencer (ref domain), with the count handshake's ref side, the fb watch's ref side, lock and loss-of-lock detection |
| rtl/hipq_regs.sv | hipq_regs | registers NDIV, BANDOVR, TRIM, STATUS, BAND |
| rtl/hipq_fbcount.sv | hipq_fbcount | the window counter (fb domain), the handshake's fb side, and fb's heartbeat |
| rtl/hipq_refwatch.sv | hipq_refwatch | the loss-of-reference watch: ref-side toggle, fb-side counter |
| rtl/hipq_freeze.sv | hipq_freeze | the asynchronous freeze: the gate after en and arm, the hold flop |
| rtl/hipq_sync2.sv | hipq_sync2 | two-flop synchroniser, asynchronous reset |
| rtl/hipq_rstsync.sv | hipq_rstsync | reset: asserted at once, released on the domain's clock |
| rtl/synth.tcl | | Yosys synthesis (read_slang) to sky130_fd_sc_hd |
| rtl/check_synth_log.py | | reads the synthesis log and cell statistics; fails on a latch or an unexplained warning |
| benches/reset/ | | the reset test in Icarus (bench logic, figure reset_unknowns) |
| rtl/tb/ | | a unit bench of the sequence around a trivial behavioural ring |
| hipq/hdl.py | | what the two runners share: tool and file checks, the kit's cell models, Icarus and Yosys runs |

## States

STATUS[3:0] holds the state code. Every output is a flop, except en and arm,
which pass through the freeze gate after their flops.

| code | state | outputs | leaves to |
|---|---|---|---|
| 0 | RESET | all off, band 16, N from NDIV (16) | BIAS on the next ref edge |
| 1 | BIAS | bias_en, pre = 01, divider held | ok (synchronised) seen: SEARCH, or CLOSE under the override. No ok within 64 ref cycles (1.28 us; the bias starts in about 0.11 us): CAL_FAIL, since with no bias current there is nothing to calibrate |
| 2 | SEARCH | pre = 01 (vctl = 0), divider running, en low | five binary steps from code 16 (32 cycles' wait before the first, 8 before the others), then CHECK |
| 3 | CHECK | pre = 11, then 10; 32 cycles' wait before each count | pass: CLOSE; else one move and a second check; at code 0 or 31 with no code to move to, CLOSE if the counts bracket W; else CAL_FAIL |
| 4 | CLOSE | divider held (rstn low), en low; pre = 01 for 8 cycles after a search or an override, pre = 00 (filter held) for 2 cycles after a RESTART | on one ref edge rstn and en rise and pre goes to 00: LOCKING |
| 5 | LOCKING | en, rstn; pre = 00 | wide low and fb live 32 ref cycles in a row: LOCKED. 400 ref cycles of LOCKING without it (summed over restarts, see Lock): the one extra SEARCH (CLOSE under the override), else CAL_FAIL |
| 6 | LOCKED | en, rstn, arm, locked | wide high in 4 of the last 8 ref cycles, or fb dead: RESTART. Held 400 cycles: the extra search is granted again |
| 7 | FREEZE | en, arm low (they fell at once, asynchronously); band held, pre = 00 (filter held), divider running | once lor and stuck are both low the hold is cleared; 4 ref edges in a row with both low: RESTART if the loop had closed since the last search, else SEARCH (CLOSE under the override) |
| 8 | RESTART | rstn low 2 cycles, en low, pre = 00 | CLOSE |
| 9 | CAL_FAIL | cal_fail; en low, divider held, pre = 01, bias on | only a write of NDIV or BANDOVR (APPLY), or por_n |
| 10 | APPLY | en low, divider held, pre = 01; P and S load | after 2 cycles: SEARCH, or CLOSE under the override |

From any state but RESET, BIAS and APPLY, an accepted write of NDIV or
BANDOVR goes to APPLY on the first ref edge after the write edge. From any
state but RESET, BIAS, FREEZE, CAL_FAIL and APPLY, the freeze hold (seen
through its synchroniser) goes to FREEZE. Unused state codes go to RESET.

**Search.** Each step sets the trial code (the bits decided so far, the bit
under test set), waits with pre = 01, counts fb over W ref cycles (W = 32 for bits 4 to 1, 64
for bit 0) and keeps the bit if the count is below W. At the target the ring
runs at N x 50 MHz and fb, the ring divided by N, at 50 MHz, so the count is
W; band codes rise with frequency, so a count below W is a band too slow and
the search goes up by keeping the bit. The search ends on the highest code
whose count at vctl = 0 is below W, to within one count (1.6 % at W = 64).
The wait is 32 ref cycles (T_PRESET) before the first step, which starts from
wherever the filter was (power-up, a write in LOCKED, a time-out, a freeze),
and 8 (T_SETTLE) before the others, where pre stays 01 and vctl does not move.

**The wait after a change of pre.** The pump's ties pull the filter's output
at once, but C1 follows only through R, with (R + R_tie) C1 of about 0.8 to
1.2 us; after 8 cycles (160 ns) the check counted a band at about +-0.6 V, not
+-0.8 V (doc/failures/model-found-check-preset-settling.md). Every CHECK
count now waits 32 ref cycles (0.64 us) after pre changes. It is the logic's
half: 0.64 us is under one time constant of C1, and a count still reads the
band short of +-0.8 V unless the ties are stiff enough that the output sits
near its target while C1 follows. It costs 24 cycles in the search and 48 in
the check (96 with the check's move): 1.44 us a cold start, 2.4 us with the
move, within the 20 us row (Timing, below).

**Check (R1).** The chosen code is counted at pre = 11 (vctl = -0.8 V) and
pre = 10 (+0.8 V), W = 64 each. It passes if the low count is at most 62
(floor of 0.98 x 64) and the high count at least 66 (ceil of 1.02 x 64): the
band's reach brackets the target with 2 % to spare on each side. Otherwise
the code moves by one toward the target, up if the two counts add to less
than 2W, down if not, and is checked once more. A second failure is
CAL_FAIL. The counts are quantised to one count in 64, so a band whose end
lies within 1.6 % of the 2 % line may pass or fail.

*At the bank's ends.* The 2 % margin is there to choose the better of two
neighbouring bands. At code 0 or 31, when the move would run past the bank
(down from 0, up from 31), there is no neighbour to choose, and the code
closes the loop if its two counts bracket W: the low count at most 64 and
the high count at least 64, so the target lies inside the band's reach with
less than 2 % to spare. This holds whether the search ended on the end code
or the check's one move brought it there. LOCKING's time-out (400 cycles,
then one more search, then CAL_FAIL) judges a band that still cannot hold
the target. An end code whose counts do not bracket W is CAL_FAIL. For
example, at ss_hot N = 16 can only use band 31, which counts 65 or 66 at the
high tie (65.7 on average, HIPQ design review, T1): 66 passes, and 65, which
used to end in CAL_FAIL, now closes (doc/failures/logic-check-band-end-quantised.md).
The move's direction, not the code alone, decides: band 31 whose counts add
to 2W or more moves down to 30 as any other code does.

**The count at the target is W, not N x W.** fb is the ring divided by N, so
over W ref cycles the count at the target is W (64 at most). The counter is
11 bits and saturates: at the fastest fb the flow times (200 MHz) a 64-cycle
window counts 256, and a count can only read "too fast" when it overflows,
never wrap to "too slow".

**A count with no acknowledge reads as 0.** If fb is stopped (a stalled
ring, R5) the fb domain never answers; after 32 ref cycles the sequencer
takes the count as 0, a band too slow, so the search goes up and the check
fails into CAL_FAIL rather than hang.

**Lock (R5, L2).** wide is synchronised into the ref domain. LOCKED needs 32
ref cycles in a row of wide low with fb live; arm rises with LOCKED. wide
alone is no proof: with fb stopped (a stalled ring) up stays high, no pulse
ends, wide is never decided and reads low
(doc/failures/model-found-stall-false-lock.md).

*fb live.* hipq_fbcount's heartbeat, the top bit of a free-running 3-bit
counter on fb, flips every fourth fb edge; it crosses into the ref domain
through hipq_sync2, and the sequencer calls fb dead when it has not moved for
8 ref cycles (T_DEAD). At the target it moves every 4 ref cycles; it reads
live down to fb of about 0.57 fref, and its f_fb/8 square wave cannot alias to
a standstill below fb = 4 fref (200 MHz). While the divider is held (rstn low)
fb reads dead, so after each release it reads live only from its first real
move (about 10 ref cycles into LOCKING). In LOCKING a dead fb resets the run
of good cycles; in LOCKED it is loss of lock (RESTART).

*Two flags, kept apart.* lor is the reference watch's flag, in the fb domain:
it runs on fb and cannot see fb stop, so a dead fb leaves lor where it was
(low) and raises no freeze. fb dead is the sequencer's, in the ref domain: it
runs on ref and cannot see ref stop. lor ends when the watch sees the ref
toggle move again (or the fb domain is reset with the divider held); fb dead
ends when the heartbeat moves again. fb dead sets neither lor, STATUS[5] nor
the freeze hold; it is not visible in a register.

*Time-out.* LOCKING gives up after 400 ref cycles (8 us) spent in LOCKING: the
first time to one more search, the next time to CAL_FAIL. The cycles add up
across restarts after a loss of lock (wide, fb dead, or a stuck with the
reference present); they start again from 0 after a search or an override's
CLOSE, after a reference loss (FREEZE with lor seen: the band is not at
fault), and once a lock has held 400 cycles (T_PROVEN). A lock that has held
400 cycles, or a write (APPLY), also grants the extra search again, so that a
loss of lock in service on a drifted band (L8) can end in a new search:
LOCKED -> RESTART -> CLOSE -> LOCKING, which times out on a band that no
longer reaches the target, then SEARCH. A LOCKED that is lost again at once
grants nothing and does not reset the count: a loop that locks and loses it
over and over reaches the time-out, one more search, then CAL_FAIL.

**Freeze (R2).** stuck (from the PFD, with arm high) or the watch's flag
sets the hold flop in hipq_freeze asynchronously, and the hold takes en and
arm low through a gate after their registers (`en = en_q & ~hold`), one
set-to-output delay after the event, with no ref edge needed. The gate reads
the hold, not stuck: the PFD clears stuck as soon as en falls, and a gate on
stuck would let en rise again before the hold is set
(doc/failures/logic-freeze-en-glitch.md). The sequencer sees the hold on
its synchroniser and enters FREEZE, where band and filter are held and the
divider keeps running, so the watch keeps its clock. With the reference
present (a stuck, or the reference back), it clears the hold and after 4 ref
edges with lor and stuck low restarts: RESTART (rstn low), then CLOSE, where
rstn and en rise on one ref edge (R3). A freeze before LOCKING returns to
SEARCH, since a window counted across it is wrong. A stuck with the reference
present takes the same path at once: it is a loss of lock.

## Timing of the sequence

Cycle counts of this logic, at fref = 50 MHz; a count's handshake adds about
4 to 6 ref cycles at fb near 50 MHz (two fb and two ref synchroniser stages
and the acknowledge flop) on top of the plan's settle and window.

| part | this logic | plan (HIPQ architecture, budgets: cold start) |
|---|---|---|
| bias | ok after the bias start (about 0.11 us) + 3 cycles; at most 64 cycles | 1 us |
| search | (32 + 32 + ~5) + 3 x (8 + 32 + ~5) + (8 + 64 + ~5) = about 281 cycles, 5.6 us | 4 x 0.8 + 1.44 = 4.6 us |
| check | 2 x (32 + 64 + ~5) = about 202 cycles, 4.0 us; 8.1 us with the move | 2.9 us (5.8 with the retry) |
| close | 8 cycles, 0.16 us | (in lock) |
| lock | the loop's settling; LOCKED 32 cycles after wide stays low with fb live (fb reads live about 10 cycles after the release) | 4 us |
| sum | about 14.0 us, 18.1 us with the check's move | 12.5 us, 15.4 at worst |

The handshakes and the longer waits before the counts cost about 2.1 us over
the plan's search and check (4.1 us with the move), partly made up by a bias
that answers well inside its 1 us. Around the model on the model bench's tt
fit (below) the cold start took 12.2 to 13.3 us, and 17.4 us at N = 15 with
the check's move: within the 20 us row, with 2.6 us to spare at the worst N
at tt. The other corners are not run here.
In the unit bench (behavioural ring, N = 16, rtl/tb/seq_tb.sv) the sequence
entered SEARCH at 0.23 us after por_n rose, CHECK at 5.85, CLOSE at 9.89,
LOCKING at 10.05 and LOCKED at 11.81 us (before the longer waits: CHECK 5.39,
LOCKED 10.41); those are the logic's own times around a toy loop, not the
cold-start row, which the model bench measures.

After a reference loss the pump is enabled again about 12 ref cycles after
the reference returns (lor clears once the watch sees the toggle move, then
2 synchroniser stages, 4 clean edges, RESTART 2 and CLOSE 2): 242 to 250 ns in
the unit bench at four return phases.

## Registers

As doc/integration.md gives them; synchronous to ref_clk, written on a
rising edge with reg_we high. Where the table leaves a choice:

- NDIV: the whole byte must be 10 to 16; any other byte (17, 9, or 0x2A) is
  refused, NDIV unchanged, n_err set. Reads return N.
- BANDOVR: bits 7:6 are ignored and read 0.
- Every accepted write of NDIV or BANDOVR is applied, also one that repeats
  the present value: a write is a command to recalibrate. A write during RESET
  or BIAS is taken when BIAS ends.
- P and S (p = P - 5, s = N mod 2) load only while the divider is held
  (rstn low), never into a running divider (R4).
- STATUS[5] is lor synchronised into the ref domain; the pin `lor` is the
  watch's own flag in the fb domain, live while the reference is gone.
- BAND reads the band code in use (the override's code under the override).
- Addresses 5 to 7 read 0; a write there does nothing.

## Clock domains and crossings

| crossing | how | why it is safe |
|---|---|---|
| por_n -> each domain | hipq_rstsync: asserted at once, released on the second edge of the domain's own clock | no flop sees its reset removed near its clock edge; a domain with no clock stays in reset, a known state |
| rstn -> fb domain | fb's reset request is por_n AND rstn | while the divider is held fb does not run; the watch and the counter start from reset each time it is released, so a stale quiet count cannot flag a false loss on restart |
| count gate, request: ref -> fb | hipq_sync2 each; levels held for at least 32 ref cycles | both ends of the window pass the same synchroniser, so the window is W ref periods to within one fb period |
| acknowledge: fb -> ref | hipq_sync2 | four-phase handshake; the fb side raises ack only with the request seen and the gate low |
| count value: fb -> ref (11 bits) | not synchronised | it only changes while the gate is high, and the ref side reads it only once ack has passed its synchroniser: stable for at least two ref edges when taken, and not changed again until the next gate, which the ref side raises only after ack has fallen. A window whose ack never fell or never rose reads 0 |
| watch toggle: ref -> fb | hipq_sync2 | one bit; flips every second ref edge (12.5 MHz): at fb from 20 to 170 MHz a healthy reference moves it every 1 to 7 fb cycles, under the 8-cycle limit; a toggle on every edge (25 MHz) aliases with fb near 25 MHz |
| lor: fb -> ref | hipq_sync2 | level; the sequencer acts on the hold, which lor sets asynchronously, so a short lor is not lost |
| ok, wide, stuck: analog -> ref | hipq_sync2 | levels; wide is the PFD's per-cycle flag, read 2 cycles late |
| heartbeat: fb -> ref | hipq_sync2 | one bit, a flop output (the top bit of a 3-bit counter), flipping every 4th fb edge: under half of fref up to fb = 4 fref, so the samples see it move; the sequencer acts only on 8 cycles without a move |
| stuck, lor -> en, arm | the hold flop's asynchronous set, then a gate after the registers | no clock needed; en falls only once the hold is set, and stuck (cleared by en) lasts until then, so the set always takes and en falls once; the hold's D input holds 1, so the release of the set cannot upset it |

The fb domain (counter, heartbeat, watch and its reset synchroniser, 30 flops) runs at up to 200 MHz in the
flow's timing; its longest path is the 11-bit saturating increment.

## Synthesis

    TMPDIR=/tmp yosys -q -c rtl/synth.tcl -l build/rtl/synth.log
    python3 rtl/check_synth_log.py build/rtl/synth.log build/rtl/hipq_ctrl.stat

read_slang, `synth -flatten`, dfflegalize to flops with asynchronous reset
or set (and one with both), dfflibmap and abc on the typical Liberty file
(sky130_fd_sc_hd__tt_025C_1v80), no lpflow isolation or probe cells, tie
cells for constants, then `check -assert`. The script stops on a latch
(generic or a kit latch cell), an unmapped cell or a problem that `check`
finds. Writes build/rtl/hipq_ctrl.syn.v and hipq_ctrl.stat.

`make synth` runs the two. Run here (Yosys 0.69) with the check's end-code
rule: 797 cells, 146 flops, 0 latches, area 7516 um2 of cells, about 2 s
(before the rule: 806 cells, 146 flops (136 dfrtp_1, 9 dfstp_1, 1 dfbbp_1,
the freeze hold), 7472 um2; before the fixes of model-found-stall-false-lock and
model-found-check-preset-settling: 725 cells, 127 flops, 6769 um2).

Warnings the log keeps, both from ABC and both harmless, listed in
rtl/check_synth_log.py; any other warning fails the check:

- `ABC: Warning: Detected 9 multi-output cells (for example,
  "sky130_fd_sc_hd__fa_1")`: ABC reads the whole Liberty file and notes the
  adder cells with two outputs that its mapper cannot use. No logic is lost;
  the adders are built of single-output cells.
- `ABC: Warning: The network is combinational (run "fraig" or
  "fraig_sweep")` (twice): ABC's default script runs sequential clean-up
  (scorr) on the logic Yosys hands it, which has no flops (Yosys keeps them).

The SystemVerilog frontend reports 0 warnings. CI's clean-clone run of
c1cc01a (2026-12-22 01:21) read the same: 797 cells, 146 flops, 0 latches,
no unexplained warning.

## Place and route

The logic goes through the kit's stock flow, OpenROAD-flow-scripts on the
sky130hd platform (OpenROAD 26Q2, Yosys 0.69, KLayout 0.30.8 as installed
under $FLOW_HOME), from the RTL to a routed and filled layout, by one
configuration and one constraints file:

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk     # into build/flow
    make flow                    # the same through benches/flow.py, with its figures

| file | what it is |
|---|---|
| flow/config.mk | the flow's settings (below); every output under build/flow (WORK_HOME), nothing written into $FLOW_HOME |
| flow/hipq_ctrl.sdc | clocks, derates, ports and the crossings' exceptions |
| flow/canonicalize.tcl | the stock synthesis's hook for the freeze hold (doc/failures/flow-synth-async-load-hold.md) |
| flow/report.tcl | one OpenROAD session on the routed design: a corner's timing, or the power at typical |
| benches/flow.py | the flow bench: runs the flow, then the sessions, and prints the figures |
| scripts/layout_png.py | the layout's picture (`make flow-png`, KLayout's Python module) |

**Settings.** Synthesis is the flow's own: the SystemVerilog through
Yosys's built-in slang frontend (SYNTH_HDL_FRONTEND = slang), flat,
SYNTH_ARGS = -noabc (no generic ABC pass ahead of the flow's own adder
mapping and Liberty mapping), ABC_AREA = 1, and one hook (SYNTH_CANONICALIZE_TCL) that
turns the freeze hold's async-load flop into a flop with set and reset, as
rtl/synth.tcl does. CORNERS = slow fast, with SLOW_LIB_FILES
sky130_fd_sc_hd__ss_100C_1v60 and FAST_LIB_FILES sky130_fd_sc_hd__ff_n40C_1v95
from the kit's Liberty ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib): the
flow repairs setup and hold at both; HOLD_SLACK_MARGIN = 0.1 ns.
CORE_UTILIZATION = 35, PLACE_DENSITY = 0.5 (a first run at 40 and 0.6,
with ABC's speed script, spent 480 s in detailed routing against 367 s
now); NUM_CORES = 1. The flow's default synthesis (its
generic ABC pass kept) was run once, on 2026-12-22 at 03:57 with two other
flows beside it on this machine: 1,090 cells and 8,309 um2 against 1,208 and
9,165, global routing 138 s against 159 s for the configuration above in
the same batch, and detailed routing 332 s (367 and 496 s in the bench's
runs alone; the batch's own run of the configuration above was stopped in
detailed routing). Its slack was not read, and the configuration was kept,
since the saving is under a minute of the flow's 15 in CI. A run at
CORE_UTILIZATION = 25 and PLACE_DENSITY = 0.4 in that batch was stopped in
detailed routing, unread. Synthesis gives 1,208 cells,
9,165 um2 of cells, 146 flops (136 dfrtp_1, 9 dfstp_1, 1 dfbbp_1, the freeze
hold); rtl/synth.tcl's abc gives 797 cells and 7,516 um2 of the same logic.
The routed block is 163.8 x 163.8 um (core 25,399 um2): 146 flops, 1,043
other logic cells, 40 clock-tree cells, 72 buffers of the flow's repairs, 330 tap
cells, 28.5 mm of wire.

**Constraints** (flow/hipq_ctrl.sdc). ref_clk at 20 ns; fb at 5 ns (200 MHz:
the calibration search can drive fb to about 170 MHz); uncertainty 0.2 ns
for setup and 0.05 ns for hold; set_timing_derate 0.95 early and 1.05 late on
cells and nets. Inputs driven as by sky130_fd_sc_hd__buf_2 (the clocks by
buf_4), every output loaded with 15 fF. The register port (reg_*) is
synchronous to ref_clk: input delay 8 ns (max) and 0.5 ns (min). Outputs to
the analog blocks (bias_en, en, arm, pre, trim, band, p, s, rstn) 10 ns of
the ref period, so that en and rstn, which rise on one edge, arrive within
half a cycle of each other; to the chip (reg_rdata, locked, cal_fail) 8 ns;
lor, a flop of the fb domain, 2.5 ns of fb. por_n, ok, wide and stuck are
asynchronous: timed from a ref edge only so that they carry the bounds
below. Each crossing, as in the table above, keeps a bound
(set_max_delay -ignore_clock_latency, from the launching flop's clock pin or
the port) and has no hold or removal check (set_false_path -hold), each
exception named by its own registers and with its reason in a comment above
it:

| from | to | bound | why (table above) |
|---|---|---|---|
| por_n | the two reset synchronisers' flops (RESET_B) | 5 ns | asserted at once, released on each domain's own clock |
| ok, wide, stuck | their hipq_sync2 first stages | 5 ns | levels into synchronisers |
| stuck | the freeze hold's set (SET_B) | 2 ns | sets the hold with no clock; the hold's D keeps its value, so the set's release cannot upset it |
| u_seq.rstn (ref) | the fb domain's reset synchroniser (RESET_B) | 5 ns | fb's reset request, released by its own synchroniser |
| cnt_gate, cnt_req (ref) | their synchronisers in hipq_fbcount (fb) | 5 ns | levels held 32 ref cycles or more |
| the watch's toggle (ref) | its synchroniser (fb) | 5 ns | one bit flipping at 12.5 MHz |
| ack, the heartbeat bcnt[2], lor (fb) | their synchronisers (ref) | 5 ns | one flop output each |
| the count cnt[10:0] (fb) | the sequencer's flops (ref) | 20 ns | not synchronised: still whenever it is read, one fb and one ref period at least after its last change |
| lor (fb) | the freeze hold's set (ref) | 2 ns | as stuck |

Read back from the flow's written SDC, each exception lists exactly its
row's flops, check_setup finds nothing, and every path between the two
clocks lies in the path-delay group (none is timed as a synchronous path).
OpenSTA leaves a flop's set and reset arcs out of its paths, so the hold's
set-to-en part (the set arc of sky130_fd_sc_hd__dfbbp_1 and one gate) is
not timed; the bound stops at the set pin.

**How the figures are read** (benches/flow.py). After the flow, three
OpenROAD sessions of flow/report.tcl on the routed design (6_final.odb), one
Liberty each, the committed SDC, clocks propagated, and the routed wires
extracted with the platform's OpenRCX rules: at slow (ss_100C_1v60) with R
and C x 1.11, at fast (ff_n40C_1v95) x 0.89 (the kit's maximum and minimum
RC lie about 11 % from nominal; the platform has one rule set, so the scale
is an estimate), and at typical (tt_025C_1v80) nominal, for power with fb
redefined at 20 ns as in lock. setup_slack_ns and hold_slack_ns are the
worst of OpenSTA's report_worst_slack (max: setup, recovery and the bounds;
min: hold and removal) over slow and fast. violations is the detailed
router's count left after its last iteration, which must equal its DRC
report's entries, plus the nets that the flow's antenna check after routing
flags (0 and 0 here); no DRC of the GDS (KLayout or Magic) was run, and the
flow's LVS fails as installed. power_mw is OpenSTA's vectorless total at
typical: 0.1 transitions a clock period at every input (its default, set in
flow/report.tcl), propagated through the logic, on top of the clocks' own.
The logic in lock is quieter than that (no register writes; por_n, ok and
stuck still), so the figure leans high; with every input still the same
session gives 0.676 mW (clocks alone, no register toggling: too low, since
the heartbeat and the watch count in lock). That bound is one session by
hand on the run below, not a bench figure; no simulated activity (VCD) was
used.

**Figures** (from the extracted routed layout; `signoff sim
signoff/hipq.toml flow --corner tt --out build/sim-flow -j 1`, run of
2026-12-22 03:30 UTC alone on this machine, 8 cores of a 2.0 GHz AMD EPYC,
604 s wall: the flow 597 s, of it detailed routing 367 s and global routing
138 s, each with about 2 minutes of pin access on one thread; the three
sessions 5 s. A second run alone at 03:44, with the power session's input
activity written out (`--out build/sim-flow-2`), built the same layout (the
flow's database checksums equal at every step) and read the same figures in
728 s, detailed routing 496 s: the machine's own speed moved by a fifth
between the two. An earlier run at 03:15 with the machine shared read them
in 673 s):

| | slow | fast | figure |
|---|---|---|---|
| setup slack (ns) | 0.3388: lor to its port, against its 2.5 ns of the 5 ns fb period | 1.6265 | setup_slack_ns = 0.3388 |
| hold slack (ns) | 0.2358: reg_wdata[5] into BANDOVR's ovr bit | 0.1551: the fb reset synchroniser's two flops | hold_slack_ns = 0.1551 |
| routing | 0 DRC violations after 6 iterations (658 after the first), 0 antenna nets | | violations = 0 |
| power (typical, both clocks at 50 MHz) | sequential 0.434, combinational 0.614, clock tree 0.379 mW | | power_mw = 1.4280 |

Worst setup of each path group at slow: the fb-domain reset's recovery
3.13 ns, the bounded crossings 0.80 ns (lor to the hold's set, against
2 ns), ref_clk 0.51 ns (reg_addr to reg_rdata through the read mux, 8 ns in
and 8 ns out of the 20 ns). No slew, capacitance or fanout violation at
either corner. With the analog blocks' 16.50 mW in lock at tt (loop bench,
doc/loop.md) the goal total_power_mw reads about 17.93 mW against 20; CI
sums the two from its own runs.

CI's clean-clone run of bc4a08c (2026-12-22 04:07) read the same four
figures, and signoff summed total_power_mw = 17.929 mW (met). The flow bench
took 912 s there, on one of eight busy cores. The bench's minutes is 50:
over three times that, and about twice the 24 minutes that a machine of
this kind half as fast would take alone. doc/plots/logic_layout.png shows the routed block (met1 to met5, from
the GDS of the run of 03:30; `make flow-png`).

## What was run

All in Icarus 13 (`iverilog -g2012`) and Yosys 0.69 on this machine; none of
it is a corner: the logic has no analog corner. The flow's timing at the
slow and fast Liberty corners is in Place and route, above.

- **Reset test** (`python3 benches/reset/run.py` or `make reset-test`,
  about 2 s): por_n low 5 ref
  cycles (from 1 ns), ref at 50 MHz, fb at 47 MHz and stopped, every input
  low, no write. Counts the output bits X or Z, reg_rdata at every address,
  in reset and 3 cycles after it: 168 bits a run, on the RTL and on a fresh
  netlist with the kit's cell models (`-DFUNCTIONAL -DUNIT_DELAY=#1`).
  Result: `reset_unknowns = 0` (0 of 672 bits). The same netlist run with
  por_n never asserted counts 94 unknown bits.
- **Sequence bench** (`python3 rtl/tb/run.py` or `make seq-test`, 100 s with
  the comparison on the
  shared machine; signoff's bench seq and row seq_bench run it on the netlist
  of make synth), around a trivial
  behavioural ring (rtl/tb/seq_tb.sv: f = 330 MHz x 1.0452^band x (1 + 0.1
  vctl), a toy loop, wide from the frequency error): 190 checks, 0 failed on
  the RTL and 0 on the netlist (unit delays). stuck is modelled as a PFD
  that clears it in the same instant en falls. Its cases: cold start at N = 16
  (the search's direction and the band bracketing 800 MHz over the window; one
  CHECK, one CLOSE; rstn and en on one edge at every close); N written while
  locked, 16 -> 10 -> 16, 15 -> 16 (APPLY one edge after the write, p and s);
  N = 17 refused (NDIV unchanged, n_err set, no APPLY), N = 9 refused
  (NDIV unchanged, n_err set), n_err kept by a STATUS write without bit 7 and cleared by one with it; TRIM at once; STATUS and BAND
  reads; the override on (no SEARCH, no CHECK) and off; the reference stopped
  10 us while locked at four return phases (en low within 300 ns of the last
  ref edge, lor, divider running, band held, FREEZE -> RESTART -> LOCKED, no
  search); stuck while locked (en low within a few gate delays, FREEZE ->
  RESTART, band held); wide in 3 of 8 cycles (kept) and 4 of 8 (loss of lock);
  the reference stopped during SEARCH (the search starts again at 16); a loop
  that cannot settle (two searches, then CAL_FAIL, and a write leaves it); a
  ring too slow and a ring too fast for the target (CAL_FAIL from CHECK at
  band 31 and band 0); a ring that stalls while locked (counts with no
  acknowledge read 0: CAL_FAIL, no hang); no ok from the bias (CAL_FAIL); the
  watch alone with fb at 20, 23, 25, 27, 33, 40, 50, 66, 80, 100, 133 and
  170 MHz, no flag with a healthy reference, and a flag within 12.5 fb cycles plus
  60 ns once it stops. Added with the fixes of the two model-found faults: a
  ring that stalls in LOCKING with wide held low, as the PFD leaves it (under
  the override: never LOCKED, two LOCKING time-outs, each under 410 cycles,
  CAL_FAIL, no lor, no FREEZE); a ring that stalls in LOCKED with no stuck and
  wide low (RESTART within 20 ref cycles, no lor, no FREEZE, then CAL_FAIL);
  a lock lost again on the first edge of every LOCKED (the extra search once,
  then CAL_FAIL); a lock held 10 us, then lost (the extra search granted
  again, then CAL_FAIL); and the wait before every count through the whole
  bench, read from the count gate (a net of both RTL and netlist): every
  CHECK count at least 32 ref cycles after pre changed, every first search
  step 32 cycles after SEARCH began, every later step 8 to 24 cycles after
  the last window (where ring and reference ran). On the RTL before the fixes
  this bench fails 10 of its 180 checks, all of them new ones. Added with
  the end-code rule (10b), the ring scaled so that the target sits at the
  bank's ends: band 31's top at +0.8 V 1.3 % above 800 MHz (counts 64 or 65)
  and band 0's bottom at -0.8 V 1.3 % under 500 MHz (63 or 64), each LOCKED
  on its end band with one CLOSE and no CAL_FAIL; the same ends 2 % short
  of the target (62 or 63, 65 or 66), each CAL_FAIL from CHECK with the loop
  never closed; and bands 30 and 31 rising only 1.2 % above vctl = 0, so
  that the search ends on 30, the check moves once to 31 and 31 closes on
  a short margin. The RTL before the rule fails the three lock cases (3 of
  190); a copy that closes every end code whatever its counts fails the two
  out-of-reach cases and the older ring too slow / too fast cases (7).
- **RTL against netlist** (part of `python3 rtl/tb/run.py`, rtl/tb/seq_cmp.sv):
  the netlist beside the RTL on the same inputs through the whole sequence
  bench, every output compared at every falling ref edge (22,597
  cycles with the end-code cases; 19,692 before): 0 mismatches with zero
  cell delays. With unit delays the two
  differ by a cycle or a count at some crossings, which the crossings allow
  (doc/failures/logic-stale-netlist.md). A netlist of the RTL before the fix
  in doc/failures/logic-apply-two-cycles.md shows mismatches from the first
  shadowed write.
- **Around the model, once** (not a bench run): the harness in benches/sv
  with this RTL and a synthetic tt fit written here (the toy ring's bands,
  the fit file's example values): case coldstart at N = 16 locked in
  12.5 us on band 19; case logic passed its first cases and showed the en
  glitch of doc/failures/logic-freeze-en-glitch.md, now fixed. The logic
  bench proper (its own tt fit) was not run here.
- **Around the model, after the fixes of the two model-found faults** (model
  figures):
  - the logic bench, `signoff sim` of `python3 benches/logic.py` at tt (its
    own short tt fit, schematic netlists; 3 min 27 s): `failures = 0` of 22
    checks, ring_stall passing; `reset_unknowns = 0`. Before: 1 failure,
    ring_stall (doc/model.md, test fit).
  - the corner case (`+case=corner`) on the model bench's tt fit (a single
    175 ns tie pole, `pre_tau_s`; pre_v 0.797 V): `logic_failures` 3 before
    (the model bench's own run of this fit with the earlier RTL), 2 after;
    the target midway between bands 28 and 29 at N = 10 now locks; band 31's
    top, 2.5 % inside, at N = 10 and 16 still ends in CAL_FAIL, with its
    settled high count 65 against the check's 66
    (doc/failures/logic-check-band-end-quantised.md). Cold starts in that
    case, N = 10 to 16: 10.6, 9.9, 9.5, 10.5, 9.8, 13.7, 9.3 us before (LOCKED
    state reached), 12.0, 11.2, 10.9, 12.3, 11.4, 16.1, 11.3 us after.
  - case coldstart (`coldstart_us`, 20 cycles of held phase) on the same fit,
    N = 10 to 16: 11.9, 10.9, 10.4, 11.8, 11.3, 15.0, 11.1 us before (the
    model bench's run), 13.3, 12.5, 12.2, 13.2, 12.5, 17.4, 12.5 us after; the
    same bands. N = 15 takes the check's move in both.
  - the corner case on the test fit of doc/model.md (ties as a 10 kOhm
    source, C1 following in about 1 us): `logic_failures` 5 before, 4 after
    (the 28/29 target locks; band 0's bottom and band 31's top at N = 10 and
    16 still fail: 32 cycles are under one time constant of that tie, and the
    stiffer ties are the circuit's half of the fix).
- **With the end-code rule** (HIPQ design review, T1; model figures, single
  `signoff sim` runs of 2026-12-21 on this machine, shared with other runs
  (load 1 to 7), the ring extracted from its layout, the other blocks
  schematic):
  - the logic bench (`signoff sim signoff/hipq.toml logic`, its own short tt
    fit), run of 20:02: `failures = 0` of 26 checks, `reset_unknowns = 0`,
    8 min 34 s (fit 318 s, of it the ring's 40 points in 2 ngspice runs
    239 s; case logic 187 s). Before the rule and the shorter fit (run of
    16:30): 0 of 22 checks, 8 min 54 s (fit 392 s, the ring's 50 points in
    2 runs 323 s; case logic 136 s). Between them (run of 19:47, the same
    fit with a first guess of 600 MHz): 9 min 4 s. The fit now reads N = 10,
    15 and 16 only, the ratios its cases run at, and schedules every ring
    point with a margin of 1.3 at most; the bench's wall time changes little
    because its four new checks add 30 to 50 s to the case. The harness on
    the fit of 16:30 (`+case=logic +only=...`, not a bench run): the RTL
    before the rule fails end_top_short_margin_locks and
    end_bottom_short_margin_locks (CAL_FAIL from CHECK on bands 31 and 0);
    a copy that closes every end code whatever its counts fails
    cal_fail_just_above_band_top, cal_fail_just_below_band_bottom and
    cal_fail_below_band_bottom (it closes, and the model, which continues a
    band's end segment, locks beyond the tie).
  - the model bench at tt, ss_hot and ff_cold (`signoff sim signoff/hipq.toml
    model --corner C`, runs of 17:46, 18:23 and 19:01; 36.8, 31.6 and 44.8
    minutes with the machine loaded, run with `patience = 3` in a copy of the
    configuration since the first try at tt passed the bench's 24 minutes):
    `logic_failures = 0` at each (CI's run before the rule: 4, 4, 0). The
    corner case's four band-end targets, 2.5 % inside band 0's bottom and
    band 31's top at N = 10 and 16, lock at every corner (band 0 at vctl
    -0.560, -0.526 and -0.566 V, band 31 at +0.542, +0.505 and +0.519 V at tt,
    ss_hot and ff_cold), and by hipq.loopgain's mirror no N from 10 to 16 can
    end in CAL_FAIL at any window phase. At ss_hot N = 16 can only use band
    31, 821.98 MHz at the tie's 0.7596 V (65.8 counts of 64): 66 passes and
    65 now closes. Other figures of these runs: coldstart_us 17.561, 19.101,
    12.301; relock_us 2.080, 2.560, 1.780; bandwidth 1.854 to 2.121, 1.493 to
    1.771, 1.958 to 2.182 MHz; peaking 0.996, 0.972, 1.172 dB. The model's
    tie is one pole of the circuit's area (pre_tau_s 175.4, 231.6 and
    128.2 ns); the circuit's slower tail (HIPQ design review, T2) is not in
    these runs, and with it the check would count lower at the high tie and
    higher at the low one, toward a margin that is short.
- **With the fit's shorter ring schedule** (hipq.fit: 2 cycles from each
  point's kick, 5 measured, the window's margin 1.05 and up, 62.5 steps a
  cycle; doc/model.md, "The ring's points"; `signoff sim
  signoff/hipq.toml logic --corner tt --out build/sim-logic-tt -j 1`, run
  of 2026-12-21 23:19, the machine shared, the ring extracted from its
  layout): `failures = 0` of 26 checks, `reset_unknowns = 0`, 378.7 s
  against CI's 670.8 s; the ring's 40 points in 2 ngspice runs took 84.5 s
  and 27 129 time steps against CI's 235.6 s and 48 678 (0.56: this bench
  had held its margins to 1.3 already), within 0.0075 % rms and 0.023 % at
  worst of CI's points; calibration's choices the same for every target.
- **Tests**: tests/test_logic.py (pytest): the log checker's and the two
  result readers' known answers and garbled inputs, the reset test on RTL and
  netlist, a missing and a garbled netlist (must fail with no figure), the
  synthesis check, the sequence bench on the RTL, and the planted fault;
  and five edited copies of the sequencer that the sequence bench must
  fail: the check's wait back at 8 cycles, fb always read live, the
  extra search granted again on reaching LOCKED, an end code that fails on
  its margin (the rule undone) and an end code that closes whatever its
  counts (40 passed, 360 s on the shared machine). tests/test_loopgain.py
  holds the mirror's known answers at the bank's ends (an end code whose
  counts bracket W closes at both ends, one out of reach fails, one a count
  short closes but cannot hold the target, a middle code moves once and
  the end code it reaches closes, band 31 whose counts ask to move down
  moves down), and tests/test_logic_bench.py the short fit's plan (the six
  end targets, N = 10, 15 and 16 only) and its schedule margins.
- **Lint**: `verilator --lint-only -Wall` on rtl/*.sv: no warning (one
  waived in hipq_freeze.sv: rst_n is both the hold's load and its value).

Not run here: the model bench itself and the corners other than tt, and
any simulation of the flow's routed netlist (the RTL-against-netlist run
above uses rtl/synth.tcl's netlist); the flow's timing, routing and power
are in Place and route, above.

The logic bench also counts under `failures` each N at the 50 MHz
reference (10, 15 and 16) whose calibration, read from its own short fit
through hipq.loopgain's mirror of the check, can end in CAL_FAIL at some
window phase: its cases run one phase each, so such an N would pass on
luck. The targets it puts out of reach on purpose are judged by their own
checks and are not counted this way.

## The planted fault

tests/faults/logic_watch_toggle_every_edge.patch makes the watch's toggle
flip on every ref edge (25 MHz). With fb near 25 MHz it aliases and flags a
false loss of reference with the reference healthy. In the sequence bench it
fails the watch's cases at fb = 23 and 25 MHz (2 failures); the logic bench's
watch case (fb swept from 20 to 170 MHz with a healthy reference) must catch
it, with points within about 2 MHz of 25 MHz and at least 2 us at each.
After the fixes above it still applies (`patch -p1`, no offset) and, on a
patched copy of the project with its cells netlisted, the logic bench at tt
gives `failures = 2` (watch_healthy and watch_stopped at fb = 25 MHz).
CI's clean-clone run of e5fd6e6 (2026-12-21 23:47) caught it (logic_bench,
recorded as 1 failure), and the runs of 9ca352f, c1cc01a, bc4a08c and
35691b6 caught it again. Rerunning the logic bench under the fault took
about seven minutes after the spec phase, the whole of CI's fault phase, so
the fault is now aimed at the row seq_bench: the unit bench (`rtl/tb/run.py
--netlist build/rtl/hipq_ctrl.syn.v --signoff`, signoff's bench seq) on the
patched RTL and the netlist that make synth rebuilt from it, in about 100 s.
A `signoff run --only faults` of the working tree (2026-12-22) caught it
there in 100 s, and CI's clean-clone run of 98cb8ba in 99 s. The logic
bench's watch case still holds the fault's cases
in every CI run; it is no longer rerun under the fault.

## Open

- The pump trim from the check's two counts (HIPQ architecture, Loop) is not
  built: TRIM is the register's value. The counts are in the sequencer
  (c_lo and the high count) if the model shows the gain spread needs it.
- ok is read only in BIAS; a bias that drops later is not watched.
- The check's thresholds (62 and 66 of 64) guarantee only about 1.6 % of
  reach past the target on each side. Between bands this only moves the
  choice to the neighbour. At the bank's ends a target less than one count
  (1.6 %) past an end band's tie can read counts that bracket W and close,
  and the loop then has to hold vctl beyond the tie. The model, which
  continues the band's end segment and keeps the pump's current to within
  0.15 V of a rail, locks there (a copy of the logic that closed every end
  code locked 2 % past the tie in the model); the circuit beyond the
  window's edge is not measured. hipq.loopgain counts such a close as a way
  to fail.
- fb dead is not readable in a register; a ring that stalls shows as
  LOCKING time-outs and CAL_FAIL.
- With the divider held (BIAS, CLOSE, RESTART, APPLY, CAL_FAIL) fb does not
  run, so a reference lost then is not flagged; the sequencer simply waits for
  ref edges and goes on when they return.
