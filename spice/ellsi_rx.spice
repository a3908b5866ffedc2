* ellsi_rx: receiver core and test logic
.subckt ellsi_rx line clk_rx test_en test_rst_n dout err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7
+ done pass vdd vl vss
xcore line clk_rx dout vdd vl vss ellsi_rx_core
xlogic clk_rx dout test_en test_rst_n err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 done pass
+ vdd vss ellsi_rx_logic
.ends ellsi_rx
