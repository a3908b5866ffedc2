* Ellsi model block: launch flop, driver and route, line steps and energy per event at the TX end

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/spice/ellsi_tx.spice
.include $ROOT/spice/ellsi_route.spice
.include $ROOT/spice/ellsi_rx_core.spice
.include transmit_stimulus.inc

* TX supplies, counted, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl}

* bench supplies for the sources and the receiver that loads the line, not counted
vbench vdd_bench 0 {vdd}
vlbench vl_bench 0 {vl}

* data and clocks through kit inverters, as in the link bench
xdata1 data_source 0 0 vdd_bench vdd_bench data_b sky130_fd_sc_hd__inv_1
xdata2 data_b 0 0 vdd_bench vdd_bench din sky130_fd_sc_hd__inv_2
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

* mission mode, test logic held in reset with its clock gate shut
xtx din clk_tx 0 0 line_tx vdd vl 0 ellsi_tx
xroute line_tx line_rx ellsi_route
xrx line_rx clk_rx dout vdd_bench vl_bench 0 ellsi_rx_core

.tran 50p {tfinal} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_tx) v(line_rx) v(vdd) v(vl) i(vvdd) i(vvl)
run
wrdata transmit.txt v(clk_tx) v(line_rx) v(vdd) v(vl) i(vvdd) i(vvl)
.endc

.end
