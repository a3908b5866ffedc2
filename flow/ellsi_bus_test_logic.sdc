# Ellsi bus test logic at 50 MHz, constrained as the single link's (ellsi_test_logic.sdc)

set period 20.0
set half [expr {$period / 2}]

# Clocks
# clk_rx is the system clock inverted and arrives on its own pin, up to 0.5 ns apart from clk_tx.
create_clock -name clk_tx -period $period [get_ports clk_tx]
create_clock -name clk_rx -period $period -waveform [list $half $period] [get_ports clk_rx]
set_clock_uncertainty 0.5 -from [get_clocks clk_tx] -to [get_clocks clk_rx]
set_clock_uncertainty 0.5 -from [get_clocks clk_rx] -to [get_clocks clk_tx]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# Launch flops
# Each lane's d feeds the D pin of its launch flop (dfxtp_1) beside the clk_tx pin. The delays
# cover its largest setup (1.2 ns, slow and cold) and hold (0.05 ns) in the kit's tables.
set_output_delay -clock clk_tx -max 1.2 [get_ports {d[*]}]
set_output_delay -clock clk_tx -min -0.05 [get_ports {d[*]}]
set_input_delay -clock clk_tx -max $half [get_ports {din[*]}]
set_input_delay -clock clk_tx -min 0.0 [get_ports {din[*]}]

# Receiver outputs
# Every lane's dout changes at most 5 ns after the rising edge of clk_rx. No minimum is
# specified, so we hold it to zero.
set_input_delay -clock clk_rx -max 5.0 [get_ports {dout[*]}]
set_input_delay -clock clk_rx -min 0.0 [get_ports {dout[*]}]

# Test pins
# The tester changes test_en and test_rst_n midway between rising edges of the system clock.
set_input_delay -clock clk_tx $half [get_ports {test_en test_rst_n}]

# The tester reads err, lane_err, done and pass after the run, so they need only settle within a
# cycle.
set_output_delay -clock clk_tx 0.0 [get_ports {err[*] lane_err[*] done pass}]
