* Ellsi test mode: PRBS7 self-test on transistors, reset released at the earliest time

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/build/logic/ellsi_rx_logic.spice
.include $ROOT/spice/ellsi_tx.spice
.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_rx.spice
.include $ROOT/spice/ellsi_route.spice

* tester procedure: supplies up for 2 us, test_en set, test_rst_n low for two clk_tx edges and
* released midway between edges, then 150 cycles before the flags are read
.param tbit = 20n
.param tramp = 100n
.param tenable = {tramp + 2u}
.param tedge0 = {tenable + 20n}
.param trelease = {tedge0 + 1.5*tbit}
.param tfinal = {trelease + 152*tbit}

* macro supplies, both ends
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvl vl 0 pwl(0 0 {tramp} {vl})

* bench supply for sources, not counted
vbench vdd_bench 0 pwl(0 0 {tramp} {vdd})

* din stays low, test_en and test_rst_n come from the tester through kit inverters
vdata data_source 0 0
xdata1 data_source 0 0 vdd_bench vdd_bench data_b sky130_fd_sc_hd__inv_1
xdata2 data_b 0 0 vdd_bench vdd_bench din sky130_fd_sc_hd__inv_2
venable enable_source 0 pwl(0 0 {tenable} 0 {tenable + 0.1n} {vdd})
xenable1 enable_source 0 0 vdd_bench vdd_bench enable_b sky130_fd_sc_hd__inv_1
xenable2 enable_b 0 0 vdd_bench vdd_bench test_en sky130_fd_sc_hd__inv_2
vreset reset_source 0 pwl(0 0 {trelease} 0 {trelease + 0.1n} {vdd})
xreset1 reset_source 0 0 vdd_bench vdd_bench reset_b sky130_fd_sc_hd__inv_1
xreset2 reset_b 0 0 vdd_bench vdd_bench test_rst_n sky130_fd_sc_hd__inv_2

* clocks as in the link bench, clk_rx 10 ps past the half bit
vclk clock_source 0 pulse(0 {vdd} {tedge0-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
vclkrx clock_rx_source 0 pulse(0 {vdd} {tedge0+tbit/2+0.01n-0.05n} 0.1n 0.1n {tbit/2-0.1n} {tbit})
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

* link in test mode
xtx din clk_tx test_en test_rst_n line_tx vdd vl 0 ellsi_tx
xroute line_tx line_rx ellsi_route
xrx line_rx clk_rx test_en test_rst_n dout err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 done pass
+ vdd vl 0 ellsi_rx

* system register on dout
xload clk_tx dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* A 50 ps largest step without bypass, as the phase sweep locates the window's edges. At a 1 ns
* step the run at ss_cold and VL 0.60 V on the redrawn core ended with err = 69 and pass = 0,
* and at 50 ps with err = 0 and pass = 1 (doc/design_notes.md), since near a flop's clock edge
* a coarse step gives false errors.
.param max_step = 50p
.options bypass=0
.tran 200p {tfinal} 2u {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_tx) v(test_rst_n) v(done) v(pass) v(err_0) v(err_1) v(err_2) v(err_3) v(err_4)
+ v(err_5) v(err_6) v(err_7) v(vdd) v(vl) i(vvdd) i(vvl)
run
wrdata test_mode.txt v(clk_tx) v(test_rst_n) v(done) v(pass) v(err_0) v(err_1) v(err_2) v(err_3)
+ v(err_4) v(err_5) v(err_6) v(err_7) v(vdd) v(vl) i(vvdd) i(vvl)
.endc

.end
