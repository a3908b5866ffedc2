* Ellsi link energy: the link bench with each end's whole test logic in mission mode

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/build/logic/ellsi_rx_logic.spice

* At the old 20 ns step the energy read 0.2% above a 50 ps run, so this deck runs at 50 ps too.
* Bypass spares the stopped logic (doc/design_notes.md).
.param max_step = 50p
.param bypass = 1

.include $ROOT/benches/link_common.inc

.end
