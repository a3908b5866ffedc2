* Ellsi link energy: the link bench with each end's whole test logic in mission mode

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/build/logic/ellsi_rx_logic.spice

* The energy holds at a coarse step with bypass, which spares the stopped logic
* (doc/design_notes.md).
.param max_step = 20n
.param bypass = 1

.include $ROOT/benches/link_common.inc

.end
