* The cells of bench model
.subckt cell_given a y vdd vss
c1 a y 1f
.ends cell_given
