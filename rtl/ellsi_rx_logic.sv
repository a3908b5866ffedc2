`timescale 1ns / 1ps

// Receiver test logic: the PRBS7 checker on the system clock, which is clk_rx inverted.
// The clock gate holds the checker's clock low whenever test_en is low.
module ellsi_rx_logic (
    input  logic       clk_rx,
    input  logic       dout,
    input  logic       test_en,
    input  logic       test_rst_n,
    output logic [7:0] err,
    output logic       done,
    output logic       pass
);
    logic gated_clk;

    // The checker registers dout on the falling edge of clk_rx. One NOR with an inverted input
    // gives ~clk_rx & test_en, so in mission mode clk_rx moves one gate input and nothing else.
    // Like the transmitter's gate it can cut a pulse short when test_en changes.
    sky130_fd_sc_hd__nor2b_1 clock_gate (
        .A  (clk_rx),
        .B_N(test_en),
        .Y  (gated_clk)
    );

    ellsi_checker bit_checker (
        .clk  (gated_clk),
        .rst_n(test_rst_n),
        .dout (dout),
        .err  (err),
        .done (done),
        .pass (pass)
    );
endmodule
