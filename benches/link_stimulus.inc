* Ellsi link stimulus: PRBS7 data and both clocks through kit inverters, on the bench supply

.include $ROOT/build/stimulus/link_data.inc

* bench supply for sources and the load flop, not counted
vbench vdd_bench 0 pwl(0 0 100n {vdd})

* data and clocks through kit inverters
xdata1 data_source 0 0 vdd_bench vdd_bench data_b sky130_fd_sc_hd__inv_1
xdata2 data_b 0 0 vdd_bench vdd_bench din sky130_fd_sc_hd__inv_2
vclk clock_source 0 pulse(0 {vdd} {tedge0-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
* The clk_rx source rises clk_rx_phase after the clk_tx source (50% points), 10 ps past the half
* bit. Otherwise its fall and the rise of the clk_tx source are two breakpoints apart by rounding
* alone, and ngspice stops there (timestep too small).
.param clk_rx_phase = {tbit/2+0.01n}
vclkrx clock_rx_source 0 pulse(0 {vdd} {tedge0+clk_rx_phase-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4
