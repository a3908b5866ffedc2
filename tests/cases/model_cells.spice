* hand cells of the deck-builder tests
.subckt cell_kept a y vdd vss
xinner a y vdd vss cell_given
.ends cell_kept
.subckt cell_given a y vdd vss
r1 a y 1k
.ends cell_given
.end
