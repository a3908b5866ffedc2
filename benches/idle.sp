* Ellsi idle current: clocks stopped, line held high and then low

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/build/logic/ellsi_rx_logic.spice
.include $ROOT/spice/ellsi_tx.spice
.include $ROOT/spice/ellsi_rx_core.spice
.include $ROOT/spice/ellsi_rx.spice
.include $ROOT/spice/ellsi_route.spice

* one clock pulse at each end loads din = 1, then one more loads din = 0, each followed by
* a long wait; the first wait covers the reference's 2 us settling after the supply ramp
.param tramp = 100n
.param tone = 200n
.param tzero = 2.6u
.param tfinal = 3.4u

* macro supplies, both ends
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvl vl 0 pwl(0 0 {tramp} {vl})

* bench supply for sources and the load flop, not counted
vbench vdd_bench 0 pwl(0 0 {tramp} {vdd})

* din is 1 until 25 ns before the second clock pulse, after the first averaging window, and
* reaches din through kit inverters like the link's
vdata data_source 0 pwl(0 {vdd} {tzero - 25n} {vdd} {tzero - 24.9n} 0)
xdata1 data_source 0 0 vdd_bench vdd_bench data_b sky130_fd_sc_hd__inv_1
xdata2 data_b 0 0 vdd_bench vdd_bench din sky130_fd_sc_hd__inv_2

* clk_tx pulses at tone and tzero, clk_rx 10 ns later; both stop low, where the receiver rests in reset
vclk clock_source 0 pwl(0 0 {tone} 0 {tone + 0.1n} {vdd} {tone + 10n} {vdd} {tone + 10.1n} 0
+ {tzero} 0 {tzero + 0.1n} {vdd} {tzero + 10n} {vdd} {tzero + 10.1n} 0)
xclk1 clock_source 0 0 vdd_bench vdd_bench clock_b sky130_fd_sc_hd__inv_2
xclk2 clock_b 0 0 vdd_bench vdd_bench clk_tx sky130_fd_sc_hd__inv_4
vclkrx clock_rx_source 0 pwl(0 0 {tone + 10n} 0 {tone + 10.1n} {vdd} {tone + 20n} {vdd} {tone + 20.1n} 0
+ {tzero + 10n} 0 {tzero + 10.1n} {vdd} {tzero + 20n} {vdd} {tzero + 20.1n} 0)
xclkrx1 clock_rx_source 0 0 vdd_bench vdd_bench clock_rx_b sky130_fd_sc_hd__inv_2
xclkrx2 clock_rx_b 0 0 vdd_bench vdd_bench clk_rx sky130_fd_sc_hd__inv_4

* link in mission mode, test logic held in reset with its clock gates shut
xtx din clk_tx 0 0 line_tx vdd vl 0 ellsi_tx
xroute line_tx line_rx ellsi_route
xrx line_rx clk_rx 0 0 dout err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 done pass vdd vl 0 ellsi_rx

* system register's D input on dout
xload clk_tx dout 0 0 vdd_bench vdd_bench q_load sky130_fd_sc_hd__dfxtp_1

* the step limit keeps the averaging windows well sampled while nothing switches
.tran 0.1n {tfinal} 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk_tx) v(din) v(line_rx) v(dout) v(vdd) v(vl) i(vvdd) i(vvl)
run
wrdata idle.txt v(clk_tx) v(din) v(line_rx) v(dout) v(vdd) v(vl) i(vvdd) i(vvl)
.endc

.end
