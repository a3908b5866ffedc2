* ellsi_tx: test logic, launch flop and low-swing driver
.subckt ellsi_tx din clk_tx test_en test_rst_n line vdd vl vss
xlogic clk_tx din test_en test_rst_n d_next vdd vss ellsi_tx_logic
xlaunch clk_tx d_next vss vss vdd vdd d sky130_fd_sc_hd__dfxtp_1
xdriver d line vdd vl vss ellsi_driver
.ends ellsi_tx
