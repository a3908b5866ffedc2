* deck with a cell that nothing defines
vvdd vdd 0 {vdd}
xone in out vdd 0 cell_nowhere
.end
