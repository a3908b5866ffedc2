* ellsi_lane: one receiver lane as drawn by layout/ellsi_lane.tcl
.subckt ellsi_lane line vref clk_rx dout vdd vss
xsa line vref clk_rx outp outn vdd vss ellsi_sa
xlatch outp outn dout vdd vss ellsi_srlatch
.ends ellsi_lane
