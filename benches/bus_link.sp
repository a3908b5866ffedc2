* Ellsi bus: four PRBS7 lanes through ellsi_bus_tx, the shielded routes and ellsi_bus_rx, test logic as mission netlists

.include $ROOT/build/logic/ellsi_bus_tx_logic_mission.spice
.include $ROOT/build/logic/ellsi_bus_rx_logic_mission.spice

* the single link's setting (benches/link.sp), 50 ps only in the windows at the clock edges,
* checked on the bus against a 50 ps run without bypass at all nine points of its rows
* (doc/design_notes.md, "Windows at the clock edges")
.param max_step = 50p
.param bypass = 1
.param coarse_wait = 1
.param fine = 5n
.param lead = 1n

.include $ROOT/benches/bus_link_common.inc

.end
