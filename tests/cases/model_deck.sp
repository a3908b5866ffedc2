* deck of the deck-builder tests

.include $ROOT/model_cells.spice
.include stimulus.inc

vvdd vdd 0 {vdd}
xone in out vdd 0 cell_kept
xtwo out+
+ final vdd 0 cell_given

.control
set num_threads=1
run
.endc

.end
