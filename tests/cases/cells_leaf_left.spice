* ellsi_rx_core, extracted by Magic
.subckt ellsi_rx_core line clk_rx dout vdd vl vss
X0 xsa_xn line xsa_tail vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3
.ends
.subckt ellsi_sa inp inn clk outp outn vdd vss
XMINP xn inp tail vdd sky130_fd_pr__pfet_01v8 L=0.3 W=8 nf=4
.ends
