* ellsi_bus_rx: four-lane receiver core and the bus checker
.subckt ellsi_bus_rx line_0 line_1 line_2 line_3 clk_rx test_en test_rst_n dout_0 dout_1 dout_2 dout_3
+ err_0 err_1 err_2 err_3 err_4 err_5 err_6 err_7 lane_err_0 lane_err_1 lane_err_2 lane_err_3 done pass
+ vdd vl vss
xcore line_0 line_1 line_2 line_3 clk_rx dout_0 dout_1 dout_2 dout_3 vdd vl vss ellsi_bus_rx_core
xlogic clk_rx dout_0 dout_1 dout_2 dout_3 test_en test_rst_n err_0 err_1 err_2 err_3 err_4 err_5 err_6
+ err_7 lane_err_0 lane_err_1 lane_err_2 lane_err_3 done pass vdd vss ellsi_bus_rx_logic
.ends ellsi_bus_rx
