# Synthesis of hipq_ctrl to sky130_fd_sc_hd (typical Liberty), with Yosys.
#   TMPDIR=/tmp yosys -c rtl/synth.tcl -l build/rtl/synth.log     (from the project root)
# Writes build/rtl/hipq_ctrl.syn.v and hipq_ctrl.stat (into $HIPQ_SYNTH_OUT
# where that is set). Stops on a latch, a combinational loop, an undriven net
# or an unmapped cell; rtl/check_synth_log.py reads the log for warnings.
yosys -import

if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set: the kit's Liberty is needed" }
set pdk  $::env(PDK_ROOT)
set lib  $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set srcs [list hipq_sync2 hipq_rstsync hipq_fbcount hipq_refwatch hipq_freeze \
              hipq_regs hipq_seq hipq_ctrl]
set out  [expr {[info exists ::env(HIPQ_SYNTH_OUT)] ? $::env(HIPQ_SYNTH_OUT) : "build/rtl"}]
file mkdir $out

# the cells as blackboxes, so that `check` knows their pin directions
read_liberty -lib -ignore_miss_dir -setattr blackbox $lib
read_slang {*}[lmap m $srcs {string cat rtl/$m.sv}] --top hipq_ctrl
hierarchy -check -top hipq_ctrl

# generic synthesis, flat: the flow and sign-off read the block flat
synth -top hipq_ctrl -flatten
# no latch may come out of the RTL: every flop has a clock and a reset
select -assert-none {t:$dlatch} {t:$adlatch} {t:$dlatchsr} {t:$_DLATCH_*} {t:$_DLATCHSR_*}

# map the flops, then the logic, to the kit's cells; the freeze hold's
# asynchronous load (reset or set) becomes a flop with set and reset
dfflegalize -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01 -cell {$_DFFSR_PNN_} 01
dfflibmap -liberty $lib
# no power-gating isolation cells (lpflow) and no probe cells in plain logic
abc -liberty $lib -dont_use {sky130_fd_sc_hd__lpflow_*} -dont_use {sky130_fd_sc_hd__probe_*}
opt_clean -purge
# constants from tie cells; no assign statements in the netlist
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X

check -assert -noinit
# nothing left unmapped
select -assert-none {t:$*} {t:$_*}
# and no latch cell of the kit (dlx*, dlr*: latches; dlclkp, sdlclkp: latch clock gates)
select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:sky130_fd_sc_hd__dlclkp* t:sky130_fd_sc_hd__sdlclkp*
tee -o $out/hipq_ctrl.stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $out/hipq_ctrl.syn.v
