# hipq_ctrl: timing constraints for the stock OpenROAD flow (flow/config.mk).
# Units: ns, pF (sky130_fd_sc_hd's Liberty). The crossings follow the
# logic's datasheet, "Clock domains and crossings"; instance names are the
# flat netlist's (hierarchy joined by '.', each flop named after its register).

# ---- clocks -------------------------------------------------------------------
# the reference, 50 MHz in service
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]
# fb, the ring divided by N: 50 MHz in lock, but the calibration search can
# drive it to about 170 MHz, so it is timed at 200 MHz
create_clock -name fb -period 5.0 [get_ports fb]
# jitter of the reference and of the divided ring, with room to spare
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- on-chip variation: 5 % early and late, on cells and nets -------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ---- drivers and loads ------------------------------------------------------------
# The clocks come from the reference input and from hipq_div, the other
# inputs from the analog blocks (hipq_bias, hipq_pfd) and the chip: each
# driven about as a kit buffer would.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {ref_clk fb}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
# Each output drives one or two gates of an analog block or of the chip
# (about 5 fF) behind some 50 um of wire.
set_load 0.015 [all_outputs]

# ---- inputs -----------------------------------------------------------------------
set reg_in [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set async_in [get_ports {por_n ok wide stuck}]
# The register port is synchronous to ref_clk: the chip launches it on a
# rising edge and gives it 40 % of the period.
set_input_delay -clock ref_clk -max 8.0 $reg_in
set_input_delay -clock ref_clk -min 0.5 $reg_in
# por_n, ok, wide and stuck are asynchronous: they are timed from a ref edge
# only so that their paths carry the bounds below.
set_input_delay -clock ref_clk 0.0 $async_in

# ---- outputs ----------------------------------------------------------------------
# To the analog blocks: levels that the blocks take without a clock; each
# settles within half a reference cycle of its edge, so that en and rstn,
# which rise on one edge (CLOSE), arrive within 10 ns of each other.
set analog_out [get_ports {bias_en en arm pre[*] trim[*] band[*] p[*] s rstn}]
set_output_delay -clock ref_clk -max 10.0 $analog_out
set_output_delay -clock ref_clk -min 0.0 $analog_out
# To the chip, which samples them on the next ref edge: 40 % of the period.
set chip_out [get_ports {reg_rdata[*] locked cal_fail}]
set_output_delay -clock ref_clk -max 8.0 $chip_out
set_output_delay -clock ref_clk -min 0.0 $chip_out
# lor is the watch's own flag, a flop of the fb domain: half an fb period.
set_output_delay -clock fb -max 2.5 [get_ports lor]
set_output_delay -clock fb -min 0.0 [get_ports lor]

# ---- asynchronous inputs ------------------------------------------------------------
# Each exception's reason stands right above it. A crossing keeps a bound on
# its longest delay (set_max_delay, counted from the launching flop's clock
# pin or the input port, clock latency aside) and has no hold or removal
# check, since the receiving end takes a change at any time.

# por_n asserts every flop's reset at once; each domain's reset synchroniser
# (hipq_rstsync) releases it on the domain's own clock, so no flop sees its
# reset removed near its clock edge. Bounded to a quarter of a ref period.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports por_n] \
  -to [get_pins {u_ref_rst.*/RESET_B u_fb_rst.*/RESET_B}]
# por_n: no removal check; the synchronisers take a release at any time.
set_false_path -hold -from [get_ports por_n]
# ok, wide, stuck: levels into a hipq_sync2 each (wide, the PFD's per-cycle
# flag, is read 2 cycles late). Bounded to a quarter of a ref period.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports {ok wide stuck}] \
  -to [get_pins {u_ok_sync.meta*/D u_wide_sync.meta*/D u_stuck_sync.meta*/D}]
# stuck sets the freeze hold asynchronously (hipq_freeze), which takes en and
# arm low with no clock; the hold's D input holds its value, so the set's
# release cannot upset it. Bounded to 2 ns: en must fall at once.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports stuck] \
  -to [get_pins {u_freeze.hold*/SET_B}]
# ok, wide, stuck: no hold or removal check; the synchronisers and the hold
# take a change at any time.
set_false_path -hold -from [get_ports {ok wide stuck}]

# ---- ref -> fb ------------------------------------------------------------------------
# rstn -> fb domain: fb's reset request is por_n AND rstn, released by the
# fb domain's own hipq_rstsync; while the divider is held fb does not run.
# Bounded to one fb period.
set_max_delay 5.0 -ignore_clock_latency -from [get_cells {u_seq.rstn$*}] \
  -to [get_pins {u_fb_rst.*/RESET_B}]
# rstn -> fb domain: no removal check; its synchroniser takes a release at any time.
set_false_path -hold -from [get_cells {u_seq.rstn$*}] -to [get_pins {u_fb_rst.*/RESET_B}]
# count gate and request: levels held for at least 32 ref cycles, each
# through hipq_sync2; both ends of the window pass the same synchroniser.
# Bounded to one fb period, so the window stays W ref periods to one fb period.
set_max_delay 5.0 -ignore_clock_latency -from [get_cells {u_seq.cnt_gate$* u_seq.cnt_req$*}] \
  -to [get_pins {u_count.u_gate_sync.meta*/D u_count.u_req_sync.meta*/D}]
# count gate and request: no hold check; the synchronisers take a change at any time.
set_false_path -hold -from [get_cells {u_seq.cnt_gate$* u_seq.cnt_req$*}] \
  -to [get_pins {u_count.u_gate_sync.meta*/D u_count.u_req_sync.meta*/D}]
# watch toggle: one bit through hipq_sync2, flipping every second ref edge
# (12.5 MHz); the watch wants a change within 8 fb cycles. Bounded to one
# fb period.
set_max_delay 5.0 -ignore_clock_latency -from [get_cells {u_watch.tog$*}] \
  -to [get_pins {u_watch.u_tog_sync.meta*/D}]
# watch toggle: no hold check; its synchroniser takes a change at any time.
set_false_path -hold -from [get_cells {u_watch.tog$*}] -to [get_pins {u_watch.u_tog_sync.meta*/D}]

# ---- fb -> ref ------------------------------------------------------------------------
# acknowledge, heartbeat and lor: one bit each, a flop output, through
# hipq_sync2 (four-phase handshake; the heartbeat flips every 4th fb edge;
# lor is a level). Bounded to one fb period.
set_max_delay 5.0 -ignore_clock_latency \
  -from [get_cells {u_count.ack$* u_count.bcnt[2]$* u_watch.lor$*}] \
  -to [get_pins {u_ack_sync.meta*/D u_beat_sync.meta*/D u_lor_sync.meta*/D}]
# acknowledge, heartbeat and lor: no hold check; the synchronisers take a
# change at any time.
set_false_path -hold -from [get_cells {u_count.ack$* u_count.bcnt[2]$* u_watch.lor$*}] \
  -to [get_pins {u_ack_sync.meta*/D u_beat_sync.meta*/D u_lor_sync.meta*/D}]
# count value (11 bits), not synchronised: it changes only while the gate is
# high, and the sequencer reads it only once ack has passed its synchroniser,
# at least one fb and one ref period after its last change, and it does not
# change again until the next gate. Bounded to one ref period.
set_max_delay 20.0 -ignore_clock_latency -from [get_cells {u_count.cnt[*]$*}] -to [get_clocks ref_clk]
# count value: no hold check; it is still whenever the sequencer reads it.
set_false_path -hold -from [get_cells {u_count.cnt[*]$*}] -to [get_clocks ref_clk]
# lor sets the freeze hold asynchronously, as stuck does (above). Bounded to
# 2 ns: en must fall at once.
set_max_delay 2.0 -ignore_clock_latency -from [get_cells {u_watch.lor$*}] \
  -to [get_pins {u_freeze.hold*/SET_B}]
# lor -> hold: no removal check; the hold's D input holds its value.
set_false_path -hold -from [get_cells {u_watch.lor$*}] -to [get_pins {u_freeze.hold*/SET_B}]
