* driver alone
.subckt ellsi_driver d line vdd vl vss
XM12 line pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
.ends
