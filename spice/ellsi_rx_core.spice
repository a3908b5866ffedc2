* ellsi_rx_core: reference, StrongARM and SR latch
.subckt ellsi_rx_core line clk_rx dout vdd vl vss
xref vl vref vss ellsi_ref
xsa line vref clk_rx outp outn vdd vss ellsi_sa
xlatch outp outn dout vdd vss ellsi_srlatch
.ends ellsi_rx_core
