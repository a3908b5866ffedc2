* ellsi_rx: receiver end of the link
.subckt ellsi_rx line clk_rx dout vdd vl vss
xcore line clk_rx dout vdd vl vss ellsi_rx_core
.ends ellsi_rx
