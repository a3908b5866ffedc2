* Ellsi bus decisions: 100 mismatch samples of the bus decide circuit, each lane's decisions

* The samples' rows read decisions alone, 60 mV from VL/2 against an offset sigma of about 9 mV.
* At reltol 1e-4 every decision of every lane and sample is the one at 1e-5, in about 1400 time
* points of a sample's 3400. The delay that each sample prints beside its decisions, the analog
* figure that shows the mismatch acting, moves by up to 2% at this tolerance and no row reads it:
* clock to output is read from benches/bus_clock.sp (doc/design_notes.md, "Four-lane bus:
* decisions and clock to output").
.param max_step = 2n
.param reltol = 1e-4

.include $ROOT/benches/bus_decide_common.inc

.end
