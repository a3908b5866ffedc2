* Ellsi link: PRBS7 through ellsi_tx, the 5 mm route and ellsi_rx, test logic as mission netlists

.include $ROOT/build/logic/ellsi_tx_logic_mission.spice
.include $ROOT/build/logic/ellsi_rx_logic_mission.spice

* largest step and bypass, validated against 50 ps without bypass (doc/design_notes.md)
.param max_step = 20n
.param bypass = 1

.include $ROOT/benches/link_common.inc

.end
