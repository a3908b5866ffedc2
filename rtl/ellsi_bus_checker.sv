`timescale 1ns / 1ps

// PRBS7 checker of the four-lane bus, at the designed latency of the single link's checker.
// Every lane's bit is registered on the edge after it is sampled and compared on the next one
// with the same tap of the checker's own copy, which starts from 7'h7F like the generator.
// err counts wrong bits over all lanes and holds at 255, lane_err keeps a flag per lane until
// reset, and done rises after 127 compared bit times while comparing goes on.
module ellsi_bus_checker (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] dout,
    output logic [7:0] err,
    output logic [3:0] lane_err,
    output logic       done,
    output logic       pass
);
    logic [3:0] sampled;
    logic [1:0] warmup;
    logic [6:0] compared;
    logic [3:0] expected;
    logic [3:0] wrong;
    logic [2:0] wrong_count;
    logic [8:0] total;
    logic       comparing;

    // the first two edges after reset carry no bit of the sequence
    assign comparing = warmup[1];

    ellsi_bus_prbs7 own_copy (
        .clk    (clk),
        .rst_n  (rst_n),
        .advance(comparing),
        .lanes  (expected)
    );

    // wrong bits of this bit time
    assign wrong = sampled ^ expected;
    assign wrong_count = wrong[0] + wrong[1] + wrong[2] + wrong[3];
    assign total = err + wrong_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sampled  <= 4'b0000;
            warmup   <= 2'b00;
            compared <= 7'd0;
            done     <= 1'b0;
            err      <= 8'd0;
            lane_err <= 4'b0000;
        end else begin
            sampled <= dout;
            warmup  <= {warmup[0], 1'b1};

            if (comparing) begin
                err      <= total > 9'd255 ? 8'd255 : total[7:0];
                lane_err <= lane_err | wrong;
                if (compared != 7'd127)
                    compared <= compared + 7'd1;
                if (compared == 7'd126)
                    done <= 1'b1;
            end
        end

    assign pass = done && err == 8'd0;
endmodule
