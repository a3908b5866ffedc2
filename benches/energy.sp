* Ellsi link energy: the link bench with each end's whole test logic in mission mode

.include $ROOT/build/logic/ellsi_tx_logic.spice
.include $ROOT/build/logic/ellsi_rx_logic.spice

* With the single-gate clock gates the 20 ns step reads 0.08% above a 50 ps run without bypass,
* at tt and VL 0.40 V with the same errors, and takes minutes where 50 ps takes about 45
* (doc/design_notes.md). The equivalence bench runs this deck at the link bench's 50 ps.
.param max_step = 20n
.param bypass = 1
.param coarse_wait = 0
* no windows: with coarse_wait = 0 every bit runs at max_step
.param fine = 0
.param lead = 0

.include $ROOT/benches/link_common.inc

.end
