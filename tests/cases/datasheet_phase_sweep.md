Test case in the layout of doc/phase_sweep.md: tt passes from 2.5 to 17.5 ns, ss_hot from 4.5 to 15.5 ns.

# clk_rx phase sweep

Netlist: schematic. Runs: build/phase/CORNER.

Errors in 127 bits at each phase. A dash is a run that gave no figure, counted as a failure.

| Phase (ns) | tt 0.35 V | tt 0.60 V | ss_hot 0.35 V | ss_hot 0.60 V |
|---|---|---|---|---|
| 0.5 | 64 | 64 | 32 | 0 |
| 1.5 | 64 | 0 | 32 | 0 |
| 2.5 | 0 | 0 | 32 | 0 |
| 3.5 | 0 | 0 | 32 | 0 |
| 4.5 | 0 | 0 | 0 | 0 |
| 5.5 | 0 | 0 | 0 | 0 |
| 6.5 | 0 | 0 | 0 | 0 |
| 7.5 | 0 | 0 | 0 | 0 |
| 8.5 | 0 | 0 | 0 | 0 |
| 9.5 | 0 | 0 | 0 | 0 |
| 10.01 | 0 | 0 | 0 | 0 |
| 10.5 | 0 | 0 | 0 | 0 |
| 11.5 | 0 | 0 | 0 | 0 |
| 12.5 | 0 | 0 | 0 | 0 |
| 13.5 | 0 | 0 | 0 | 0 |
| 14.5 | 0 | 0 | 0 | 0 |
| 15.5 | 0 | 0 | 0 | 0 |
| 16.5 | 0 | 0 | 0 | 1 |
| 17.5 | 0 | 0 | 0 | 0 |
| 18.5 | 64 | 0 | 0 | 0 |
| 19.5 | 64 | 64 | - | 0 |
