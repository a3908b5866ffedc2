* Ellsi receiver offset: line ramped through the route, up and then down across VL/2

.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_route.spice

* Decision every 20 ns, ramp of 1 mV per decision over VL/2 - 40 mV to VL/2 + 22 mV, a span of
* +-31 mV around a centre 9 mV below VL/2. The redrawn core's 100 samples trip between -30.5 and
* +12.5 mV (CI run of 2aeefce), so each end leaves 9.5 mV, and a sample that trips outside the
* span fails the measurement rather than passing.
.param tbit = 20n
.param tfirst = 20n
.param centre = -9m
.param span = 31m
.param ramp_step = 1m
.param rsource = 300
.param tramp = {2 * span / ramp_step * tbit}
.param tstart = {tfirst + 3.5 * tbit}
.param ttop = {tstart + tramp + 4 * tbit}
.param tfinal = {ttop + tramp + 4 * tbit}

* supplies, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl}
vbench vdd_bench 0 {vdd}

* driver-like source, a few hundred ohms like the driver's pull-up and pull-down
vin source 0 pwl(0 {vl/2 + centre - span} {tstart} {vl/2 + centre - span}
+ {tstart + tramp} {vl/2 + centre + span} {ttop} {vl/2 + centre + span}
+ {ttop + tramp} {vl/2 + centre - span} {tfinal} {vl/2 + centre - span})
rsource source line_tx {rsource}
xroute line_tx line ellsi_route

* clk_rx through kit inverters
vclk clock_source 0 pulse(0 {vdd} {tfirst - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

xrx line clk_rx dout vdd vl 0 ellsi_rx_core

* system register on dout, clocked as the system does on the falling edge of clk_rx
xload clock_b dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* Large steps between clock edges, with reltol 1e-4. At the default reltol single decisions went
* against the ramp, and trip points sat up to 3 mV off a reltol 1e-5 run.
.param max_step = 5n
.param reltol = 1e-4
.options reltol={reltol}
.tran 200p {tfinal} 0 {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_rx) v(line) v(dout) v(vl) v(vdd)
run
wrdata offset.txt v(clk_rx) v(line) v(dout) v(vl) v(vdd)
.endc

.end
