`timescale 1ns / 1ps

// Reset test of both ends, for the RTL and for the gate netlists alike
module ellsi_reset_tb;
    localparam realtime PERIOD = 20.0;
    localparam realtime LAUNCH_DELAY = 0.4;
    localparam realtime OUTPUT_DELAY = 3.0;
    localparam int SEQUENCE_LENGTH = 127;

    logic       clk_tx = 1'b0;
    logic       clk_rx;
    logic       din = 1'b0;
    logic       test_en = 1'b0;
    logic       test_rst_n;
    logic       d;
    logic       launched;
    logic       received;
    logic       corrupt = 1'b0;
    logic       dout;
    logic [7:0] err;
    logic       done;
    logic       pass;

    bit armed = 1'b0;
    int unknown_events = 0;
    int failures = 0;

    always #(PERIOD / 2) clk_tx = ~clk_tx;
    assign clk_rx = ~clk_tx;

    ellsi_tx_logic transmitter (
        .clk_tx    (clk_tx),
        .din       (din),
        .test_en   (test_en),
        .test_rst_n(test_rst_n),
        .d         (d)
    );

    // Launch flop and an ideal receiver in place of the link
    always @(posedge clk_tx) launched <= #(LAUNCH_DELAY) d;
    always @(posedge clk_rx) received <= #(OUTPUT_DELAY) launched;
    assign dout = received ^ corrupt;

    ellsi_rx_logic receiver (
        .clk_rx    (clk_rx),
        .dout      (dout),
        .test_en   (test_en),
        .test_rst_n(test_rst_n),
        .err       (err),
        .done      (done),
        .pass      (pass)
    );

    // Icarus gets $isunknown wrong on a concatenation, so we reduce with XOR
    function automatic bit unknown;
        return (^{d, err, done, pass}) === 1'bx;
    endfunction

    // Any unknown output once reset has been applied
    always @(d, err, done, pass)
        if (armed && unknown())
            unknown_events++;

    function automatic void check(input string name, input string expected, input string seen,
                                  input bit ok);
        $display("%-38s expected %-30s seen %-30s %s", name, expected, seen, ok ? "ok" : "MISS");
        if (!ok)
            failures++;
    endfunction

    function automatic string outputs;
        return $sformatf("d %b err %0d done %b pass %b", d, err, done, pass);
    endfunction

    // Reference sequence, x^7 + x^6 + 1 from 7'h7F
    function automatic logic [SEQUENCE_LENGTH-1:0] reference;
        logic [6:0] state = 7'h7F;
        logic       next_bit;

        for (int k = 0; k < SEQUENCE_LENGTH; k++) begin
            next_bit     = state[6] ^ state[5];
            reference[k] = next_bit;
            state        = {state[5:0], next_bit};
        end
    endfunction

    // test_rst_n starts unknown, as at power-up, so that asserting it is an edge
    task automatic power_up;
        #1 test_rst_n = 1'b0;
        repeat (2) @(posedge clk_tx);
        #1;
        check("reset at power-up, test_en low", "d 0 err 0 done 0 pass 0", outputs(),
              d === 1'b0 && err === 8'd0 && done === 1'b0 && pass === 1'b0);
        armed = 1'b1;
        if (unknown())
            unknown_events++;
    endtask

    // The first bit from 7'h7F is 0, so d alone cannot tell a dead generator; the sequence can
    task automatic sequence_after_release;
        logic [SEQUENCE_LENGTH-1:0] expected = reference();
        int wrong = 0;
        bit seen = 1'b0;

        @(negedge clk_tx);
        test_en = 1'b1;
        repeat (2) @(posedge clk_tx);
        #1;
        check("reset held, test_en high", "d 0 err 0 done 0 pass 0", outputs(),
              d === 1'b0 && err === 8'd0 && done === 1'b0 && pass === 1'b0);

        @(negedge clk_tx);
        test_rst_n = 1'b1;
        for (int k = 0; k < SEQUENCE_LENGTH; k++) begin
            @(posedge clk_tx);
            wrong += d !== expected[k];
        end
        check("d after release, PRBS7 from 7'h7F", "0 of 127 bits wrong",
              $sformatf("%0d of 127 bits wrong", wrong), wrong == 0);

        repeat (20) begin
            @(negedge clk_tx);
            if (done === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
        check("loopback after release", "d - err 0 done 1 pass 1", outputs(),
              seen && err === 8'd0 && pass === 1'b1);
    endtask

    // The clock gate is off here, so only the asynchronous reset can clear the checker
    task automatic reset_with_clock_stopped;
        @(negedge clk_tx);
        corrupt = 1'b1;
        repeat (10) @(negedge clk_tx);
        corrupt = 1'b0;
        @(negedge clk_tx);
        test_en = 1'b0;
        @(negedge clk_tx);
        check("errors counted before the reset", "err 10 done 1 pass 0", outputs(),
              err === 8'd10 && done === 1'b1 && pass === 1'b0);

        #(PERIOD / 4) test_rst_n = 1'b0;
        #2;
        check("reset with test_en low", "d 0 err 0 done 0 pass 0", outputs(),
              d === 1'b0 && err === 8'd0 && done === 1'b0 && pass === 1'b0);
        din = 1'b1;
        #1;
        check("din with test_en low", "d 1 err 0 done 0 pass 0", outputs(),
              d === 1'b1 && err === 8'd0 && done === 1'b0 && pass === 1'b0);

        @(negedge clk_tx);
        test_rst_n = 1'b1;
        repeat (10) @(negedge clk_tx);
        check("released, test_en low", "d 1 err 0 done 0 pass 0", outputs(),
              d === 1'b1 && err === 8'd0 && done === 1'b0 && pass === 1'b0);
    endtask

    initial begin
        power_up;
        sequence_after_release;
        reset_with_clock_stopped;
        check("unknown outputs after reset", "0 events", $sformatf("%0d events", unknown_events),
              unknown_events == 0);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
