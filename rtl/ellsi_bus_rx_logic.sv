`timescale 1ns / 1ps

// Receiver test logic of the bus: the bus checker on the system clock, which is clk_rx inverted
module ellsi_bus_rx_logic (
    input  logic       clk_rx,
    input  logic [3:0] dout,
    input  logic       test_en,
    input  logic       test_rst_n,
    output logic [7:0] err,
    output logic [3:0] lane_err,
    output logic       done,
    output logic       pass
);
    logic gated_clk;

    // ~clk_rx & test_en from one gate, as in ellsi_rx_logic
    sky130_fd_sc_hd__nor2b_1 clock_gate (
        .A  (clk_rx),
        .B_N(test_en),
        .Y  (gated_clk)
    );

    ellsi_bus_checker bit_checker (
        .clk     (gated_clk),
        .rst_n   (test_rst_n),
        .dout    (dout),
        .err     (err),
        .lane_err(lane_err),
        .done    (done),
        .pass    (pass)
    );
endmodule
