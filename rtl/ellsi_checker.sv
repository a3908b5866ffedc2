`timescale 1ns / 1ps

// PRBS7 checker at the designed latency of the link.
// Bit k leaves the launch flop on system edge k, is sampled by clk_rx half a period later and
// is registered here on edge k + 1, then compared on edge k + 2 with the checker's own copy of
// the sequence, which starts from 7'h7F like the generator. It never seeds itself from dout,
// so a late, stuck or inverted dout counts errors. done rises after 127 compared bits, and
// comparing goes on after that, so err keeps counting up to 255 for as long as the test runs.
module ellsi_checker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dout,
    output logic [7:0] err,
    output logic       done,
    output logic       pass
);
    logic       sampled;
    logic [1:0] warmup;
    logic [6:0] compared;
    logic       expected;
    logic       comparing;

    // the first two edges after reset carry no bit of the sequence
    assign comparing = warmup[1];

    ellsi_prbs7 own_copy (
        .clk        (clk),
        .rst_n      (rst_n),
        .advance    (comparing),
        .pattern_bit(expected)
    );

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sampled  <= 1'b0;
            warmup   <= 2'b00;
            compared <= 7'd0;
            done     <= 1'b0;
            err      <= 8'd0;
        end else begin
            sampled <= dout;
            warmup  <= {warmup[0], 1'b1};

            if (comparing) begin
                if (sampled != expected && err != 8'd255)
                    err <= err + 8'd1;
                if (compared != 7'd127)
                    compared <= compared + 7'd1;
                if (compared == 7'd126)
                    done <= 1'b1;
            end
        end

    assign pass = done && err == 8'd0;
endmodule
