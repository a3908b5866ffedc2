* ellsi_bus_tx: bus test logic, four launch flops and four low-swing drivers on one clk_tx
.subckt ellsi_bus_tx din_0 din_1 din_2 din_3 clk_tx test_en test_rst_n line_0 line_1 line_2 line_3
+ vdd vl vss
xlogic clk_tx din_0 din_1 din_2 din_3 test_en test_rst_n d_next_0 d_next_1 d_next_2 d_next_3 vdd vss
+ ellsi_bus_tx_logic

* launch flops
xlaunch0 clk_tx d_next_0 vss vss vdd vdd d_0 sky130_fd_sc_hd__dfxtp_1
xlaunch1 clk_tx d_next_1 vss vss vdd vdd d_1 sky130_fd_sc_hd__dfxtp_1
xlaunch2 clk_tx d_next_2 vss vss vdd vdd d_2 sky130_fd_sc_hd__dfxtp_1
xlaunch3 clk_tx d_next_3 vss vss vdd vdd d_3 sky130_fd_sc_hd__dfxtp_1

* drivers
xdriver0 d_0 line_0 vdd vl vss ellsi_driver
xdriver1 d_1 line_1 vdd vl vss ellsi_driver
xdriver2 d_2 line_2 vdd vl vss ellsi_driver
xdriver3 d_3 line_3 vdd vl vss ellsi_driver
.ends ellsi_bus_tx
