# Times the routed kp_logic at one corner alone, with the flow's extracted parasitics

set corner $::env(CORNER_NAME)
set results $::env(RESULTS_DIR)
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty [dict get {slow sky130_fd_sc_hd__ss_100C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib} $corner]
set report $::env(REPORT_FILE)

read_liberty $liberty_dir/$liberty
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(KAIPRA_ROOT)/flow/kp_logic.sdc
set_propagated_clock [all_clocks]

# The SPEF is read after the SDC, because loads set before it would be timed wrongly
read_spef $results/6_final.spef

# Sections are marked so that the flow bench can tell a missing one from an empty one
set out [open $report w]
puts $out "corner $corner liberty $liberty"
puts $out "== setup"
close $out
report_checks -path_delay max -group_path_count 1 -digits 4 >> $report
set out [open $report a]
puts $out "== hold"
close $out
report_checks -path_delay min -group_path_count 1 -digits 4 >> $report
set out [open $report a]
puts $out "== electrical"
close $out
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
set out [open $report a]
puts $out "== end"
close $out
