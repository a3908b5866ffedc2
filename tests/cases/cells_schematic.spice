* ellsi_rx_core: reference, StrongARM and SR latch
.subckt ellsi_rx_core line clk_rx dout vdd vl vss
xref vl vref vss ellsi_ref
xsa line vref clk_rx outp outn vdd vss ellsi_sa
.ends ellsi_rx_core
.subckt ellsi_sa inp inn clk outp outn vdd vss
XMINP xn inp tail vdd sky130_fd_pr__pfet_01v8 L=0.3 W=8 nf=4
.ends
