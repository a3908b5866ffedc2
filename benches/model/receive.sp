* Ellsi model block: receiver core, clock to output and energy per event at the RX end

.include $ROOT/build/logic/ellsi_rx_logic.spice
.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_rx.spice
.include $ROOT/spice/ellsi_route.spice
.include receive_stimulus.inc

* RX supplies, counted, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl}
vbench vdd_bench 0 {vdd}

* driver-like source between ground and VL, a few hundred ohms like the driver
.param rsource = 300
rsource line_source line_tx {rsource}
xroute line_tx line ellsi_route

* clk_rx through kit inverters
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

* mission mode, test logic held in reset with its clock gate shut
xrx line clk_rx 0 0 dout err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 done pass vdd vl 0 ellsi_rx

* system register on dout, clocked on the falling edge of clk_rx as the system does
xload clock_rx_b dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

.tran 50p {tfinal} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_rx) v(line) v(dout) v(vdd) v(vl) i(vvdd) i(vvl)
run
wrdata receive.txt v(clk_rx) v(line) v(dout) v(vdd) v(vl) i(vvdd) i(vvl)
.endc

.end
