* ellsi_rx_core, extracted by Magic
.subckt ellsi_rx_core line clk_rx dout vdd vl vss
X0 xsa_xn line xsa_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
Cw0 line vss 1e-15
.ends
.subckt ellsi_driver d line vdd vl vss
XM12 line pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends
