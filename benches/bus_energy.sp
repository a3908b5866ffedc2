* Ellsi bus energy: the bus bench with each end's whole bus test logic in mission mode

.include $ROOT/build/logic/ellsi_bus_tx_logic.spice
.include $ROOT/build/logic/ellsi_bus_rx_logic.spice

* the single link's energy setting (benches/energy.sp), checked on the bus against a 50 ps run
* (doc/design_notes.md)
.param max_step = 20n
.param bypass = 1
.param coarse_wait = 0
* no windows: with coarse_wait = 0 every bit runs at max_step
.param fine = 0
.param lead = 0

.include $ROOT/benches/bus_link_common.inc

.end
