`timescale 1ns / 1ps

// PRBS7 generator of the bus, x^7 + x^6 + 1 in XOR form as ellsi_prbs7, one lane on every
// second state bit
module ellsi_bus_prbs7 (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       advance,
    output logic [3:0] lanes
);
    logic [6:0] state;
    logic       next_bit;

    assign next_bit = state[6] ^ state[5];

    // an all-zero state would lock up, so reset sets all ones
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            state <= 7'h7F;
        else if (advance)
            state <= {state[5:0], next_bit};

    // state[i] holds what next_bit was i + 1 steps earlier, and lane k therefore runs 2k + 1 bits
    // behind the single link's d. The checker must take its lanes from the same taps of its own
    // copy, never from next_bit, or its latency would be wrong on every lane.
    assign lanes = {state[6], state[4], state[2], state[0]};
endmodule
