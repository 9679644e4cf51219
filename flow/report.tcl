set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# slack at each library corner, recovery and removal of rst_n included
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  puts "setup_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_scene $scene max] * 1e9}]]"
  puts "hold_slack_${corner}_ns = [format %.4f [expr {[sta::worst_slack_scene $scene min] * 1e9}]]"
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
check_setup -verbose

# power at 16 MHz with the switching of a gate-level run in normal mode
read_vcd -scope densh_seq_activity_tb/dut $::env(ACTIVITY_VCD)
foreach corner {typ slow fast} {
  report_power -scene $corner -digits 4
  puts "power_${corner}_uw = [format %.3f [expr {[lindex [sta::design_power [sta::find_scene $corner]] 3] * 1e6}]]"
}

report_cell_usage
report_design_area
