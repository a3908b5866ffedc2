* Ellsi bus decide circuit, stimulus and run, shared by benches/bus_decide.sp and
* benches/bus_clock.sp: 60 mV either side of VL/2 on every lane, each lane against its neighbours

.include $ROOT/spice/ellsi_lane.spice
.include $ROOT/spice/ellsi_bus_rx_core.spice
.include $ROOT/spice/ellsi_bus_route.spice

* one preamble decision, then ten that alternate; lanes 0 and 2 start below VL/2, lanes 1 and 3
* above, so that every lane decides against both its neighbours every time
.param tbit = 20n
.param tfirst = 20n
.param swing = 0.06
.param rsource = 300
.param tedge = 0.3n
.param tfinal = {tfirst + 11 * tbit}

* supplies, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl}
vbench vdd_bench 0 {vdd}

* driver-like sources that change on the falling edge of clk_rx, half a bit before each sample
vin_even source_even 0 pulse({vl/2 - swing} {vl/2 + swing} {tfirst + tbit/2 - tedge/2} {tedge} {tedge}
+ {tbit - tedge} {2 * tbit})
vin_odd source_odd 0 pulse({vl/2 + swing} {vl/2 - swing} {tfirst + tbit/2 - tedge/2} {tedge} {tedge}
+ {tbit - tedge} {2 * tbit})
rsource0 source_even line_tx_0 {rsource}
rsource1 source_odd line_tx_1 {rsource}
rsource2 source_even line_tx_2 {rsource}
rsource3 source_odd line_tx_3 {rsource}
xroute line_tx_0 line_tx_1 line_tx_2 line_tx_3 line_0 line_1 line_2 line_3 ellsi_bus_route

* clk_rx through kit inverters
vclk clock_source 0 pulse(0 {vdd} {tfirst - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

xrx line_0 line_1 line_2 line_3 clk_rx dout_0 dout_1 dout_2 dout_3 vdd vl 0 ellsi_bus_rx_core

* system registers on dout, clocked as the system does on the falling edge of clk_rx
xload0 clock_b dout_0 0 0 vdd_bench vdd_bench q_load_0 sky130_fd_sc_hd__dfxtp_1
xload1 clock_b dout_1 0 0 vdd_bench vdd_bench q_load_1 sky130_fd_sc_hd__dfxtp_1
xload2 clock_b dout_2 0 0 vdd_bench vdd_bench q_load_2 sky130_fd_sc_hd__dfxtp_1
xload3 clock_b dout_3 0 0 vdd_bench vdd_bench q_load_3 sky130_fd_sc_hd__dfxtp_1

* Each deck sets max_step and reltol. The bus runs one VL a run, the row's, where the single
* lane's deck runs the corner's VL and 0.60 V in turn.
.options reltol={reltol}
.options klu
.tran 25p {tfinal} 0 {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_rx) v(vl) v(vdd) v(xrx.vref) v(line_0) v(line_1) v(line_2) v(line_3)
+ v(dout_0) v(dout_1) v(dout_2) v(dout_3)
run
wrdata decide.txt v(clk_rx) v(vl) v(vdd) v(xrx.vref) v(line_0) v(line_1) v(line_2) v(line_3)
+ v(dout_0) v(dout_1) v(dout_2) v(dout_3)
.endc
