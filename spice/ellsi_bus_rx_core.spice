* ellsi_bus_rx_core: one reference and four lanes on one clk_rx
*
* While a StrongARM evaluates, its input pair pulls vref up by its tail-edge charge, and the
* divider sets vref's mean over the period, so at every sampling edge vref sits below VL/2 by
* about half that lift. Four lanes on the drawn reference's 3 pF left vref up to 9.6 mV low at
* the sampling edges (tt, VL 0.35 V), the whole 10 mV reference budget. Twelve more MIM squares
* of the reference's own size make 12 pF and cut it by four; the bus benches and the tester wait
* 8 us, six time constants of the 110 kOhm midpoint, before the first counted bit. The added
* squares are not drawn yet.
*
* Each lane keeps the clock buffer drawn in its own StrongARM, so clk_rx reaches four equal
* buffers and the lanes' edges differ only by their mismatch.
.subckt ellsi_bus_rx_core line_0 line_1 line_2 line_3 clk_rx dout_0 dout_1 dout_2 dout_3 vdd vl vss
xref vl vref vss ellsi_ref
xcref0 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref1 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref2 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref3 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref4 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref5 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref6 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref7 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref8 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref9 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref10 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xcref11 vref vss sky130_fd_pr__cap_mim_m3_1 W=19.4 L=19.4 MF=1
xlane0 line_0 vref clk_rx dout_0 vdd vss ellsi_lane
xlane1 line_1 vref clk_rx dout_1 vdd vss ellsi_lane
xlane2 line_2 vref clk_rx dout_2 vdd vss ellsi_lane
xlane3 line_3 vref clk_rx dout_3 vdd vss ellsi_lane
.ends ellsi_bus_rx_core
