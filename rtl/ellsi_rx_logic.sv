`timescale 1ns / 1ps

// Receiver test logic: the PRBS7 checker on the system clock, which is clk_rx inverted.
// The clock gate stops the checker whenever test_en is low.
module ellsi_rx_logic (
    input  logic       clk_rx,
    input  logic       dout,
    input  logic       test_en,
    input  logic       test_rst_n,
    output logic [7:0] err,
    output logic       done,
    output logic       pass
);
    logic system_clk;
    logic gated_clk;

    // the checker registers dout on the falling edge of clk_rx
    assign system_clk = ~clk_rx;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK (system_clk),
        .GATE(test_en),
        .GCLK(gated_clk)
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
