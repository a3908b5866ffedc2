`timescale 1ns / 1ps

// Both ends of the self-test logic in one top, for the stock flow
module ellsi_test_logic (
    input  logic       clk_tx,
    input  logic       clk_rx,
    input  logic       din,
    input  logic       test_en,
    input  logic       test_rst_n,
    input  logic       dout,
    output logic       d,
    output logic [7:0] err,
    output logic       done,
    output logic       pass
);
    ellsi_tx_logic transmitter (
        .clk_tx    (clk_tx),
        .din       (din),
        .test_en   (test_en),
        .test_rst_n(test_rst_n),
        .d         (d)
    );

    ellsi_rx_logic receiver (
        .clk_rx    (clk_rx),
        .dout      (dout),
        .test_en   (test_en),
        .test_rst_n(test_rst_n),
        .err       (err),
        .done      (done),
        .pass      (pass)
    );
endmodule
