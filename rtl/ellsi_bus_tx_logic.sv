`timescale 1ns / 1ps

// Transmitter test logic of the bus: one PRBS7 generator and a test mux per lane ahead of the
// four launch flops. With test_en high lane k carries the generator's state bit 2k, so
// neighbours send the same sequence two bits apart. With test_en low the AND gate holds the
// generator's clock low and din passes through the muxes.
module ellsi_bus_tx_logic (
    input  logic       clk_tx,
    input  logic [3:0] din,
    input  logic       test_en,
    input  logic       test_rst_n,
    output logic [3:0] d
);
    logic       gated_clk;
    logic [3:0] pattern;

    // As in ellsi_tx_logic, clk_tx moves one gate input in mission mode and nothing else
    sky130_fd_sc_hd__and2_1 clock_gate (
        .A(clk_tx),
        .B(test_en),
        .X(gated_clk)
    );

    ellsi_bus_prbs7 generator (
        .clk    (gated_clk),
        .rst_n  (test_rst_n),
        .advance(1'b1),
        .lanes  (pattern)
    );

    // test mux
    assign d = test_en ? pattern : din;
endmodule
