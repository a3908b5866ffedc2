# Self-test logic

Each end of the link carries a little synthesised logic so that a production tester can prove
the part with a PRBS7 pattern. The transmitter end holds the generator and a test mux ahead of
the launch flop (rtl/ellsi_tx_logic.sv). The receiver end holds the checker after dout
(rtl/ellsi_rx_logic.sv and rtl/ellsi_checker.sv). Both are synthesised on sky130_fd_sc_hd by
`make logic`, and spice/ellsi_tx.spice and spice/ellsi_rx.spice include the gate netlists as
kit cells, so every transistor bench of the link carries them.

| Pin | Direction | End | Meaning |
|---|---|---|---|
| test_en | in | both | 1 selects the generator in place of din and runs the checker |
| test_rst_n | in | both | low sets both sequences to 7'h7F and clears the checker, err, done and pass (asynchronous) |
| err[7:0] | out | receiver | bits that differed from the sequence since reset, saturating at 255 |
| done | out | receiver | 1 once the checker has compared 127 bits |
| pass | out | receiver | done and err = 0 |

In mission mode test_en is low. The clock gate at each end then holds its flops' clock low,
and din passes through the mux. Each gate is a single kit cell, an AND of clk_tx and test_en at
the transmitter (sky130_fd_sc_hd__and2_1) and a NOR of clk_rx and the inverted test_en at the
receiver (sky130_fd_sc_hd__nor2b_1), so the system clocks move one gate input at each end and
nothing behind it. The stopped logic then costs that input, the mux and leakage. The link
benches hold test_rst_n low as well, which keeps err, done and pass at 0.

A latch-based clock gate (sky130_fd_sc_hd__dlclkp_1) would stop runt clock pulses while
test_en changes, but its own latch and clock buffers toggle on every cycle, which cost about
40 fJ per bit in mission mode. With the plain gates a change of test_en may clip one clock
pulse, so the tester changes test_en only ahead of a test reset (step 2 below) or after the
result has been read.

## Generator

The generator is x^7 + x^6 + 1 in XOR form. Each bit is state[6] ^ state[5], which is also
shifted into state[0]. test_rst_n sets the state to 7'h7F, because the all-zero state of the
XOR form never leaves itself. From 7'h7F the sequence starts with six zeros and then a one,
the same pattern that the link bench's stimulus carries (benches/measure/prbs7.py).

## Checker timing

All the logic runs on the one 50 MHz system clock. The receiver end takes it as clk_rx
inverted, so its flops see the same rising edges as the transmitter's.

| System edge | Transmitter | Receiver |
|---|---|---|
| k | the launch flop takes bit k of the sequence | |
| k + half a period | | the StrongARM decides bit k on the rising edge of clk_rx |
| k + 1 | | the checker registers dout (bit k) |
| k + 2 | | the checker compares it with bit k of its own copy |

test_rst_n is released midway between two rising edges, so both ends leave reset on the same
edge (edge 0). The two edges after release carry no bit of the sequence, so the checker starts
comparing on edge 2. It runs its own copy of the generator from 7'h7F and never seeds itself
from dout. A dout that arrives one bit late therefore counts 63 errors in 127, a line stuck at 0
or 1 counts 64 or 63, and an inverted line counts 127. done rises after 127 compared bits.
Comparing goes on after that, so a tester that runs longer still sees a late error, and err
stops at 255.

## Tester procedure

The pattern is run twice at VDD 1.62 V and 50 MHz, once at VL 0.35 V and once at VL 0.60 V.

1. Hold VDD and VL up for 2 us, so that vref has settled.
2. Set test_en, and hold test_rst_n low for two clock cycles.
3. Release test_rst_n midway between two rising edges of the system clock.
4. Run at least 150 cycles, then read done, pass and err.

A part is good only when both runs end with done and pass high and err at 0. One VL alone is
not enough. A receiver offset of 200 mV is hidden by the 300 mV input at VL 0.60 V, and a weak
pull-up is hidden by the extra gate drive at VL 0.35 V.

## Verification

| What | Where | Run |
|---|---|---|
| cases around the link model, reset test on RTL and gates | tb/ellsi_logic_tb.sv, tb/ellsi_reset_tb.sv, tb/logic_bench.py | logic bench in CI (row logic_bench) |
| timing and routing at 50 MHz | flow/ | flow bench in CI (rows flow_violations and flow_slack) |
| a checker that compares one edge early | tests/faults/checker_latency_short.patch | [[fault]] in CI |
| the procedure on transistors, reset released at the earliest time | benches/test_mode.sp | `make test-mode`, outside CI |
