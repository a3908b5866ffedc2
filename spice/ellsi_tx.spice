* ellsi_tx: launch flop and low-swing driver
.subckt ellsi_tx din clk_tx line vdd vl vss
xlaunch clk_tx din vss vss vdd vdd d sky130_fd_sc_hd__dfxtp_1
xdriver d line vdd vl vss ellsi_driver
.ends ellsi_tx
