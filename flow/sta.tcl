# tempo_cal: timing of the routed netlist at the slow and fast corners, 5% derate
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set res $::env(FLOW_RESULTS)
define_corners ss_hot ss_cold ff_hot ff_cold
read_liberty -corner ss_hot  $lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner ss_cold $lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner ff_hot  $lib/sky130_fd_sc_hd__ff_100C_1v95.lib
read_liberty -corner ff_cold $lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_verilog $res/6_final.v
link_design tempo_cal
read_spef $res/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

foreach corner {ss_hot ss_cold ff_hot ff_cold} {
  puts "setup_slack_${corner}_ns = [format %.3f [worst_slack -max -corner $corner]]"
  puts "hold_slack_${corner}_ns = [format %.3f [worst_slack -min -corner $corner]]"
}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks
puts "sta: done"
