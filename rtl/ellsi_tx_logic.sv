`timescale 1ns / 1ps

// Transmitter test logic: PRBS7 generator and test mux ahead of the launch flop.
// With test_en high the generator replaces din and steps on every clk_tx edge, so bit k of
// the sequence is launched on the k-th edge after test_rst_n rises. With test_en low the AND
// gate holds the generator's clock low and din passes through the mux.
module ellsi_tx_logic (
    input  logic clk_tx,
    input  logic din,
    input  logic test_en,
    input  logic test_rst_n,
    output logic d
);
    logic gated_clk;
    logic pattern_bit;

    // A plain AND, so that in mission mode clk_tx moves one gate input and nothing else. It can
    // cut a clock pulse short when test_en changes, which the tester procedure allows only
    // ahead of a test reset or after the result has been read.
    sky130_fd_sc_hd__and2_1 clock_gate (
        .A(clk_tx),
        .B(test_en),
        .X(gated_clk)
    );

    ellsi_prbs7 generator (
        .clk        (gated_clk),
        .rst_n      (test_rst_n),
        .advance    (1'b1),
        .pattern_bit(pattern_bit)
    );

    // test mux
    assign d = test_en ? pattern_bit : din;
endmodule
