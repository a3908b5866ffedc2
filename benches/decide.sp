* Ellsi receiver decisions: line 60 mV either side of VL/2, alternating, at the corner's VL and at 0.60 V

.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_route.spice

* one preamble decision below VL/2, then ten that alternate from above
.param vl_run = {vl}
.param tbit = 20n
.param tfirst = 20n
.param swing = 0.06
.param rsource = 300
.param tedge = 0.3n
.param tfinal = {tfirst + 11 * tbit}

* supplies, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl_run}
vbench vdd_bench 0 {vdd}

* driver-like source that changes on the falling edge of clk_rx, half a bit before each sample
vin source 0 pulse({vl_run/2 - swing} {vl_run/2 + swing} {tfirst + tbit/2 - tedge/2} {tedge} {tedge}
+ {tbit - tedge} {2 * tbit})
rsource source line_tx {rsource}
xroute line_tx line ellsi_route

* clk_rx through kit inverters
vclk clock_source 0 pulse(0 {vdd} {tfirst - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

xrx line clk_rx dout vdd vl 0 ellsi_rx_core

* system register on dout, clocked as the system does on the falling edge of clk_rx
xload clock_b dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* Large steps between clock edges, and a tight reltol so that the steps on dout's edges keep the
* delay within 0.8% of a 25 ps run. At reltol 1e-4 the delay read up to 1.2% short.
.param max_step = 2n
.param reltol = 1e-5
.options reltol={reltol}
.tran 25p {tfinal} 0 {max_step}

* Both runs keep the same mismatch sample, because alterparam and reset do not redraw it.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_rx) v(line) v(dout) v(vl) v(vdd)
run
wrdata decide.txt v(clk_rx) v(line) v(dout) v(vl) v(vdd)
alterparam vl_run = 0.6
reset
run
wrdata decide_vl060.txt v(clk_rx) v(line) v(dout) v(vl) v(vdd)
.endc

.end
