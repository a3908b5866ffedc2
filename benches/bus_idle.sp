* Ellsi bus idle current: clocks stopped, every line held high and then low

.include $ROOT/build/logic/ellsi_bus_tx_logic.spice
.include $ROOT/build/logic/ellsi_bus_rx_logic.spice
.include $ROOT/spice/ellsi_bus_tx.spice
.include $ROOT/spice/ellsi_lane.spice
.include $ROOT/spice/ellsi_bus_rx_core.spice
.include $ROOT/spice/ellsi_bus_rx.spice
.include $ROOT/spice/ellsi_bus_route.spice

* one clock pulse at each end loads din = 1 on every lane, then one more loads din = 0, each
* followed by a long wait; the first wait covers vref's 8 us settling after the supply ramp, six
* time constants of its 12 pF
.param tramp = 100n
.param tone = 200n
.param tzero = 8.6u
.param tfinal = 9.4u

* macro supplies, both ends
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvl vl 0 pwl(0 0 {tramp} {vl})

* bench supply for sources and the load flop, not counted
vbench vdd_bench 0 pwl(0 0 {tramp} {vdd})

* din is 1 until 25 ns before the second clock pulse, after the first averaging window, and
* reaches din through kit inverters like the link's
vdata data_source 0 pwl(0 {vdd} {tzero - 25n} {vdd} {tzero - 24.9n} 0)
xdata1_0 data_source 0 0 vdd_bench vdd_bench data_b_0 sky130_fd_sc_hd__inv_1
xdata2_0 data_b_0 0 0 vdd_bench vdd_bench din_0 sky130_fd_sc_hd__inv_2
xdata1_1 data_source 0 0 vdd_bench vdd_bench data_b_1 sky130_fd_sc_hd__inv_1
xdata2_1 data_b_1 0 0 vdd_bench vdd_bench din_1 sky130_fd_sc_hd__inv_2
xdata1_2 data_source 0 0 vdd_bench vdd_bench data_b_2 sky130_fd_sc_hd__inv_1
xdata2_2 data_b_2 0 0 vdd_bench vdd_bench din_2 sky130_fd_sc_hd__inv_2
xdata1_3 data_source 0 0 vdd_bench vdd_bench data_b_3 sky130_fd_sc_hd__inv_1
xdata2_3 data_b_3 0 0 vdd_bench vdd_bench din_3 sky130_fd_sc_hd__inv_2

* clk_tx pulses at tone and tzero, clk_rx 10 ns later; both stop low, where the receiver rests in reset
vclk clock_source 0 pwl(0 0 {tone} 0 {tone + 0.1n} {vdd} {tone + 10n} {vdd} {tone + 10.1n} 0
+ {tzero} 0 {tzero + 0.1n} {vdd} {tzero + 10n} {vdd} {tzero + 10.1n} 0)
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
vclkrx clock_rx_source 0 pwl(0 0 {tone + 10n} 0 {tone + 10.1n} {vdd} {tone + 20n} {vdd} {tone + 20.1n} 0
+ {tzero + 10n} 0 {tzero + 10.1n} {vdd} {tzero + 20n} {vdd} {tzero + 20.1n} 0)
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

* bus in mission mode, test logic held in reset with its clock gates shut
xtx din_0 din_1 din_2 din_3 clk_tx 0 0 line_tx_0 line_tx_1 line_tx_2 line_tx_3 vdd vl 0 ellsi_bus_tx
xroute line_tx_0 line_tx_1 line_tx_2 line_tx_3 line_rx_0 line_rx_1 line_rx_2 line_rx_3 ellsi_bus_route
xrx line_rx_0 line_rx_1 line_rx_2 line_rx_3 clk_rx 0 0 dout_0 dout_1 dout_2 dout_3
+ err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 lane_err_0 lane_err_1 lane_err_2 lane_err_3 done pass
+ vdd vl 0 ellsi_bus_rx

* system registers' D inputs on dout
xload0 clk_tx dout_0 0 0 vdd_bench vdd_bench q_load_0 sky130_fd_sc_hd__dfxtp_1
xload1 clk_tx dout_1 0 0 vdd_bench vdd_bench q_load_1 sky130_fd_sc_hd__dfxtp_1
xload2 clk_tx dout_2 0 0 vdd_bench vdd_bench q_load_2 sky130_fd_sc_hd__dfxtp_1
xload3 clk_tx dout_3 0 0 vdd_bench vdd_bench q_load_3 sky130_fd_sc_hd__dfxtp_1

* the step limit keeps the averaging windows well sampled while nothing switches
.tran 0.1n {tfinal} 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_tx) v(vdd) v(vl) i(vvdd) i(vvl)
+ v(din_0) v(line_rx_0) v(dout_0) v(din_1) v(line_rx_1) v(dout_1)
+ v(din_2) v(line_rx_2) v(dout_2) v(din_3) v(line_rx_3) v(dout_3)
run
wrdata idle.txt v(clk_tx) v(vdd) v(vl) i(vvdd) i(vvl)
+ v(din_0) v(line_rx_0) v(dout_0) v(din_1) v(line_rx_1) v(dout_1)
+ v(din_2) v(line_rx_2) v(dout_2) v(din_3) v(line_rx_3) v(dout_3)
.endc

.end
