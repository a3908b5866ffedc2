* Ellsi bus clock to output: the bus decide circuit at the two slow corners, each lane's dout delay

* the single lane's setting (benches/decide.sp), with KLU, which keeps clock to output within 1%
* of a 25 ps run (doc/design_notes.md)
.param max_step = 2n
.param reltol = 1e-5

.include $ROOT/benches/bus_decide_common.inc

.end
