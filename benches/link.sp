* Ellsi link: PRBS7 through ellsi_tx, the 5 mm route and ellsi_rx, test logic as mission netlists

.include $ROOT/build/logic/ellsi_tx_logic_mission.spice
.include $ROOT/build/logic/ellsi_rx_logic_mission.spice

* A coarser step crosses dout's edge in single steps of 200 ps or more and moves its delay by up
* to 97 ps, so the link runs at 50 ps. Bypass moved no delay by more than 1.2 ps there
* (doc/design_notes.md).
.param max_step = 50p
.param bypass = 1

* The 2 us of power-up and settling before the first bit run at the steps that the truncation-
* error control takes; held at 50 ps they were 42009 of a run's 103503 time points
* (doc/design_notes.md).
.param coarse_wait = 1

* The bits run at 50 ps only from 1 ns before each clock source edge to 5 ns after it, which
* covers the line's crossing (at most 2.1 ns after clk_tx here, 3.7 ns on the bus) and dout's
* (at most 2.7 ns after clk_rx), with a third fewer time points in all. At all ten points of the
* link rows every bit's line and dout delay stays within 1.72 ps of the reference, and the
* errors are the same (doc/design_notes.md, "Windows at the clock edges").
.param fine = 5n
.param lead = 1n

.include $ROOT/benches/link_common.inc

.end
