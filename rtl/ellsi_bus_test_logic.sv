`timescale 1ns / 1ps

// Both ends of the bus test logic in one top, for the stock flow
module ellsi_bus_test_logic (
    input  logic       clk_tx,
    input  logic       clk_rx,
    input  logic [3:0] din,
    input  logic       test_en,
    input  logic       test_rst_n,
    input  logic [3:0] dout,
    output logic [3:0] d,
    output logic [7:0] err,
    output logic [3:0] lane_err,
    output logic       done,
    output logic       pass
);
    ellsi_bus_tx_logic transmitter (
        .clk_tx    (clk_tx),
        .din       (din),
        .test_en   (test_en),
        .test_rst_n(test_rst_n),
        .d         (d)
    );

    ellsi_bus_rx_logic receiver (
        .clk_rx    (clk_rx),
        .dout      (dout),
        .test_en   (test_en),
        .test_rst_n(test_rst_n),
        .err       (err),
        .lane_err  (lane_err),
        .done      (done),
        .pass      (pass)
    );
endmodule
