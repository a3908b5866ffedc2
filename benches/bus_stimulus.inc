* Ellsi bus stimulus: four PRBS7 lanes and both clocks through kit inverters, on the bench supply

.include $ROOT/build/stimulus/bus_data.inc

* bench supply for sources and the load flops, not counted
vbench vdd_bench 0 pwl(0 0 100n {vdd})

* data through kit inverters
xdata1_0 data_source_0 0 0 vdd_bench vdd_bench data_b_0 sky130_fd_sc_hd__inv_1
xdata2_0 data_b_0 0 0 vdd_bench vdd_bench din_0 sky130_fd_sc_hd__inv_2
xdata1_1 data_source_1 0 0 vdd_bench vdd_bench data_b_1 sky130_fd_sc_hd__inv_1
xdata2_1 data_b_1 0 0 vdd_bench vdd_bench din_1 sky130_fd_sc_hd__inv_2
xdata1_2 data_source_2 0 0 vdd_bench vdd_bench data_b_2 sky130_fd_sc_hd__inv_1
xdata2_2 data_b_2 0 0 vdd_bench vdd_bench din_2 sky130_fd_sc_hd__inv_2
xdata1_3 data_source_3 0 0 vdd_bench vdd_bench data_b_3 sky130_fd_sc_hd__inv_1
xdata2_3 data_b_3 0 0 vdd_bench vdd_bench din_3 sky130_fd_sc_hd__inv_2

* clocks, as the single link's, each inv_4 now driving four lanes
vclk clock_source 0 pulse(0 {vdd} {tedge0-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
* clk_rx rises 10 ps past the half bit, away from the clk_tx source's rise (benches/link_stimulus.inc)
.param clk_rx_phase = {tbit/2+0.01n}
vclkrx clock_rx_source 0 pulse(0 {vdd} {tedge0+clk_rx_phase-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4
