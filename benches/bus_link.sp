* Ellsi bus: four PRBS7 lanes through ellsi_bus_tx, the shielded routes and ellsi_bus_rx, test logic as mission netlists

.include $ROOT/build/logic/ellsi_bus_tx_logic_mission.spice
.include $ROOT/build/logic/ellsi_bus_rx_logic_mission.spice

* the single link's setting (benches/link.sp), checked on the bus against a 50 ps run without
* bypass (doc/design_notes.md)
.param max_step = 50p
.param bypass = 1
.param coarse_wait = 1

.include $ROOT/benches/bus_link_common.inc

.end
