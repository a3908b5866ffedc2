`timescale 1ns / 1ps

// PRBS7 generator, x^7 + x^6 + 1 in XOR form
module ellsi_prbs7 (
    input  logic clk,
    input  logic rst_n,
    input  logic advance,
    output logic pattern_bit
);
    logic [6:0] state;

    // an all-zero state would lock up, so reset sets all ones
    assign pattern_bit = state[6] ^ state[5];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 7'h7F;
        else if (advance)
            state <= {state[5:0], pattern_bit};
endmodule
