# hipq_ctrl's routed layout timed at one corner, or its power at typical, in
# one OpenROAD session of its own (benches/flow.py runs one a corner):
#   openroad -exit -no_init -threads 1 -no_splash flow/report.tcl
# with, in the environment:
#   HIPQ_ODB     the flow's routed design (6_final.odb)
#   HIPQ_SDC     the committed constraints (flow/hipq_ctrl.sdc)
#   HIPQ_LIB     the corner's Liberty file
#   HIPQ_RULES   the platform's OpenRCX rules
#   HIPQ_RC      the factor on extracted R and C: 1.11 slow, 0.89 fast, 1 typical
#   HIPQ_MODE    timing (setup and hold at this corner) or power (both clocks
#                at 50 MHz, as in lock)
#   HIPQ_REPORT  the report file to write
# Any error stops the session with a non-zero exit.
foreach var {HIPQ_ODB HIPQ_SDC HIPQ_LIB HIPQ_RULES HIPQ_RC HIPQ_MODE HIPQ_REPORT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} { error "$var is not set" }
}
foreach var {HIPQ_ODB HIPQ_SDC HIPQ_LIB HIPQ_RULES} {
  if {![file readable $::env($var)]} { error "$var: no file $::env($var)" }
}
set mode $::env(HIPQ_MODE)
if {$mode ni {timing power}} { error "HIPQ_MODE is timing or power, not $mode" }

read_db $::env(HIPQ_ODB)
read_liberty $::env(HIPQ_LIB)
read_sdc $::env(HIPQ_SDC)
if {$mode eq "power"} {
  # in lock fb runs at the reference's rate (the ring at N x 50 MHz, divided by N)
  create_clock -name fb -period 20.0 [get_ports fb]
}
set_propagated_clock [all_clocks]

# Parasitics of the routed wires, extracted with the platform's rules (nominal)
# and scaled for the corner: the kit's maximum and minimum RC lie about 11 %
# either side of nominal.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(HIPQ_RULES)
set k $::env(HIPQ_RC)
adjust_rc -res_factor $k -cc_factor $k -gndc_factor $k
set spef [file rootname $::env(HIPQ_REPORT)].spef
write_spef $spef
read_spef $spef

sta::redirect_file_begin $::env(HIPQ_REPORT)
puts "== hipq_ctrl, routed: [file tail $::env(HIPQ_LIB)], parasitics x $k ($mode)"
puts "== check_setup"
check_setup -verbose
puts "== end check_setup"
if {$mode eq "timing"} {
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
  report_tns -digits 4
  puts "== worst setup path of each group"
  report_checks -path_delay max -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3
  puts "== worst hold path of each group"
  report_checks -path_delay min -group_path_count 1 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3
  puts "== electrical violations"
  report_check_types -max_slew -max_capacitance -max_fanout -violators
} else {
  # vectorless: 0.1 transitions a clock period at every input (OpenSTA's
  # default, set here so that the figure does not follow a change of it),
  # propagated through the logic
  set_power_activity -input -activity 0.1
  report_power -digits 6
}
sta::redirect_file_end
