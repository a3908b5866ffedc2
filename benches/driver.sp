* Ellsi driver settling: the launch flop into ellsi_driver, the 5 mm route and the receiver core

.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_route.spice

.param tbit = 20n
.param tedge0 = 20n
.param tfinal = {tedge0 + 16 * tbit}

* macro supplies from ideal sources, as the link bench has them, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl}

* bench supply for sources and the load flop, not counted
vbench vdd_bench 0 {vdd}

* Bits 0 0 0 0 1 1 1 1 0 1 0 1 1 0 0 0: each level after a run of four, then single bits, then a
* fall after two. The data source moves at the half bit, as in the link.
vdata data_source 0 pwl(0 0 90n 0 90.1n {vdd} 170n {vdd} 170.1n 0 190n 0 190.1n {vdd}
+ 210n {vdd} 210.1n 0 230n 0 230.1n {vdd} 270n {vdd} 270.1n 0)
xdata1 data_source 0 0 vdd_bench vdd_bench data_b sky130_fd_sc_hd__inv_1
xdata2 data_b 0 0 vdd_bench vdd_bench din sky130_fd_sc_hd__inv_2

* clocks through kit inverters, clk_rx 10 ps past the half bit as in the link
vclk clock_source 0 pulse(0 {vdd} {tedge0 - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
vclkrx clock_rx_source 0 pulse(0 {vdd} {tedge0 + tbit/2 + 0.01n - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

* launch flop on the macro's vdd, as in ellsi_tx
xlaunch clk_tx din 0 0 vdd vdd d sky130_fd_sc_hd__dfxtp_1
xdriver d line_tx vdd vl 0 ellsi_driver
xroute line_tx line_rx ellsi_route
xrx line_rx clk_rx dout vdd vl 0 ellsi_rx_core
xload clk_tx dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

.tran 10p {tfinal} 0 20p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(d) v(line_rx) v(vl) v(vdd)
run
wrdata driver.txt v(d) v(line_rx) v(vl) v(vdd)
.endc

.end
