# Self-test logic

This logic is not built yet. The page holds the rules that it and the tester procedure must
follow, so that the cases found in the design review are designed in rather than tested out.

The generator sits in ellsi_tx ahead of the launch flop. It is a PRBS7 (x^7 + x^6 + 1) in
XOR form, and test_rst_n sets it to 7'h7F. With test_en high it replaces din. The checker sits
in ellsi_rx after dout and counts the bits that differ from its own copy of the sequence in a
saturating 8-bit counter. Each end is clocked through a kit clock gate
(sky130_fd_sc_hd__dlclkp_1) enabled by test_en, so the stopped logic costs only the gates' own
clock load in mission mode.

| Pin | Direction | Meaning |
|---|---|---|
| test_en | in | 1 selects the generator in place of din and enables the checker |
| test_rst_n | in | low sets the generator to 7'h7F and clears the checker, counter and flags |
| err[7:0] | out | errors counted since reset, saturating at 255 |
| done | out | 1 once the checker has compared 127 bits |
| pass | out | done and no error |

## Checker timing

test_rst_n is released midway between two system clock rising edges, so that both ends leave
reset on the same edge. The checker does not seed itself from received data. It starts from
the generator's known state (7'h7F) and compares bit k of the sequence with dout registered
at the designed latency: launched on clk_tx edge k, sampled by clk_rx half a period later, and
registered by the checker on the falling edge of clk_rx, which is system edge k + 1. A part
whose dout arrives one bit late therefore counts about 64 errors instead of passing. A line
stuck at either level or an inverted line also leaves err nonzero and pass low.

## Tester procedure

The pattern is run twice at VDD 1.62 V and 50 MHz, once at VL 0.35 V and once at VL 0.60 V.
Before each run VDD and VL are held up for 2 us so that vref has settled, test_en is set, and
test_rst_n is held low for two cycles. Each run lasts at least 150 cycles, then done, pass and
err are read. A part is good only when both runs end with done and pass high and err at zero.
One VL alone is not enough: a receiver offset of 200 mV is hidden by the 300 mV input at VL
0.60 V, and a weak pull-up is hidden by the extra gate drive at VL 0.35 V.
