* Ellsi bus offset: inner lane 1 ramped through its route while the other three lanes decide 60 mV

.include $ROOT/spice/ellsi_lane.spice
.include $ROOT/spice/ellsi_bus_rx_core.spice
.include $ROOT/spice/ellsi_bus_route.spice

* Lane 1's nodes are named line and dout, as in benches/offset.sp, whose trip search this is.
* Decision every 20 ns. The line starts at VL/2 - 40 mV and rises 1 mV a decision. 20 decisions
* after the first decision of 1 it turns and falls 1 mV a decision, and the run stops 4.5
* decisions after the first decision of 0 on the way down. This trip search brackets each sample's
* trip points within the span of the ramp it replaces, VL/2 - 40 to + 22 mV: the redrawn core's
* 100 samples trip between -30.5 and +12.5 mV (CI run of 2aeefce), so the start leaves 9.5 mV
* below the lowest, and a sample that has not tripped at VL/2 + 22 mV turns there all the same
* and fails the measurement rather than passing. The falling trip point depends on how many
* decisions of 1 came before it, hence the 20 above the trip (doc/design_notes.md).
.param tbit = 20n
.param tfirst = 20n
.param centre = -9m
.param span = 31m
.param ramp_step = 1m
.param rsource = 300
.param tramp = {2 * span / ramp_step * tbit}
.param tstart = {tfirst + 3.5 * tbit}
.param extra = 20
* the longest run: the whole span up, the extra decisions, and back down over the span
.param tfinal = {tstart + 2 * tramp + 8 * tbit}

* supplies, settled at the operating point
vvdd vdd 0 {vdd}
vvl vl 0 {vl}
vbench vdd_bench 0 {vdd}

* driver-like source, a few hundred ohms like the driver's pull-up and pull-down: the rising
* ramp less twice the fall since the turn
vup up 0 pwl(0 {vl/2 + centre - span} {tstart} {vl/2 + centre - span}
+ {tfinal} {vl/2 + centre - span + (tfinal - tstart) * ramp_step / tbit})
bin source 0 v = v(up) - 2 * v(fall)
rsource source line_tx {rsource}

* Neighbours decide a steady 60 mV, lanes 0 and 2 above VL/2 and lane 3 below, so that every
* StrongARM kicks vref and its line at each edge. Inputs that switched every bit cost a quarter
* more time points and moved the offset of the nominal sample by 5 uV (tt, with the reference at
* its first 3 pF, doc/design_notes.md).
.param swing = 0.06
vneighbour neighbour 0 {vl/2 + swing}
vother other 0 {vl/2 - swing}
rsource0 neighbour line_tx_0 {rsource}
rsource2 neighbour line_tx_2 {rsource}
rsource3 other line_tx_3 {rsource}
xroute line_tx_0 line_tx line_tx_2 line_tx_3 line_0 line line_2 line_3 ellsi_bus_route

* clk_rx through kit inverters
vclk clock_source 0 pulse(0 {vdd} {tfirst - 0.05n} 0.1n 0.1n {tbit/2 - 0.1n} {tbit})
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

xrx line_0 line line_2 line_3 clk_rx dout_0 dout dout_2 dout_3 vdd vl 0 ellsi_bus_rx_core

* system register on lane 1's dout, clocked as the system does on the falling edge of clk_rx; the
* neighbours' dout carries no load, since nothing reads it
xload clock_b dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* Trip search, from ideal elements placed after every kit device, so that each sample's draws
* stay as they were. Each state is a node driven towards its value, with sig() a smooth step 20 mV
* wide, and a 1 Tohm leak to ground that gives the operating point a solution, where every state
* sits at 0 V. The latches hold themselves only from tstart on.
.func sig(x) {0.5 * (1 + tanh(x / 0.02))}
* (ngspice reads a brace in a behavioural source only without spaces, hence these names)
.param vmid = {vdd / 2}
.param tspan_top = {tstart + tramp}
.param count_current = {1n / tbit}
.param count_turn = {extra + 0.25}
.param fall_current = {1n * ramp_step / tbit}
.param done_current = {1n / (4.5 * tbit)}
* armed: 1 V from the first decision of 1 on the ramp, or from the top of the span
carmed armed 0 1p
rarmed armed 0 1T
barmed 0 armed i = 1m * (max(max(sig(v(dout) - {vmid}), sig(v(armed) - 0.5)) * u(time - {tstart}),
+ u(time - {tspan_top})) - v(armed))
* count: 1 V a decision since armed. turned: count past extra + 0.25, passed on while clk_rx is
* low, so that the ramp turns at the falling edge after the extra samples, midway between samples
ccount count 0 1n
rcount count 0 1T
bcount 0 count i = {count_current} * v(armed)
cturned turned 0 1p
rturned turned 0 1T
bturned 0 turned i = 50m * sig({vmid} - v(clk_rx)) * (sig(v(count) - {count_turn}) - v(turned))
* fall: 1 mV a decision since the turn, taken twice off the rising ramp
cfall fall 0 1n
rfall fall 0 1T
bfall 0 fall i = {fall_current} * v(turned)
* back: 1 V from the first decision of 0 after the turn. done: 1 V 4.5 decisions later.
cback back 0 1p
rback back 0 1T
bback 0 back i = 1m * (max(sig(v(turned) - 0.5) * sig({vmid} - v(dout)), sig(v(back) - 0.5))
+ * u(time - {tstart}) - v(back))
cdone done 0 1n
rdone done 0 1T
bdone 0 done i = {done_current} * v(back)

* the single lane's setting (benches/offset.sp), with KLU, which gave the same trip points in
* four fifths of the time (the nominal sample at tt, reference at 3 pF)
.param max_step = 5n
.param reltol = 1e-4
.options reltol={reltol}
.options klu
.tran 200p {tfinal} 0 {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_rx) v(line) v(dout) v(vl) v(vdd) v(done)
stop when v(done) > 1
run
wrdata offset.txt v(clk_rx) v(line) v(dout) v(vl) v(vdd)
.endc

.end
