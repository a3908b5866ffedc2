# Checks of the routed self-test logic, one line per figure in $::env(ELLSI_CHECKS)

set results $::env(ELLSI_RESULTS)
set kit_libs $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Both ends of the temperature range at the slow and at the fast libraries
set corners {
    slow_hot  sky130_fd_sc_hd__ss_100C_1v60.lib
    slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast_cold sky130_fd_sc_hd__ff_n40C_1v95.lib
    fast_hot  sky130_fd_sc_hd__ff_100C_1v95.lib
}

define_corners {*}[dict keys $corners]
dict for {corner lib} $corners {
    read_liberty -corner $corner $kit_libs/$lib
}
read_db $results/6_final.odb

# OpenRCX gives one nominal extraction, so every corner reads the same parasitics
dict for {corner lib} $corners {
    read_spef -corner $corner $results/6_final.spef
}

set ::clock_tree_built 1
source $::env(ELLSI_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
sta::set_recovery_removal_checks_enabled 1
sta::set_gated_clk_checks_enabled 1

set out [open $::env(ELLSI_CHECKS) w]

# Layout
puts $out "routed [design_is_routed]"
puts $out "antenna_nets [check_antennas]"

# Constraints
sta::redirect_string_begin
check_setup -verbose
set setup_text [sta::redirect_string_end]
puts $setup_text
set setup_warnings [llength [lsearch -all -regexp [split $setup_text "\n"] {^Warning}]]
puts $out "setup_warnings $setup_warnings"

# Timing and electrical rules at each corner
dict for {corner lib} $corners {
    puts $out "setup_slack $corner [format %.4f [worst_slack -corner $corner -max]]"
    puts $out "hold_slack $corner [format %.4f [worst_slack -corner $corner -min]]"
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
}
puts $out "slew_violations [sta::max_slew_violation_count]"
puts $out "capacitance_violations [sta::max_capacitance_violation_count]"

# The kit's libraries and our SDC set no fanout limit, and the count crashes without one

close $out
