`timescale 1ns / 1ps

// Self-checking testbench of the bus test logic around four copies of the link model
module ellsi_bus_tb;
    localparam realtime PERIOD = 20.0;
    localparam int SEED = 11;
    localparam int LANES = 4;
    localparam int SEQUENCE_LENGTH = 127;

    logic       clk_tx = 1'b0;
    logic       clk_rx;
    logic [3:0] din = 4'b0000;
    logic       test_en = 1'b0;
    logic       tx_rst_n;
    logic       rx_rst_n;
    logic [3:0] d;
    logic [3:0] link_dout;
    logic [3:0] routed;
    logic [3:0] dout;
    logic [7:0] err;
    logic [3:0] lane_err;
    logic       done;
    logic       pass;

    // faults on dout, between the models and the checker
    logic [3:0] stuck_low = 4'b0000;
    logic [3:0] stuck_high = 4'b0000;
    logic [3:0] inverted = 4'b0000;
    logic [3:0] flip = 4'b0000;
    bit         crossed = 1'b0;
    int         cross_first = 0;
    int         cross_second = 0;

    bit armed = 1'b0;
    int unknown_events = 0;
    int failures = 0;
    int seed = SEED;

    always #(PERIOD / 2) clk_tx = ~clk_tx;
    assign clk_rx = ~clk_tx;

    // Bus under test
    ellsi_bus_tx_logic transmitter (
        .clk_tx    (clk_tx),
        .din       (din),
        .test_en   (test_en),
        .test_rst_n(tx_rst_n),
        .d         (d)
    );

    // Each model holds its lane's launch flop, so d goes straight to it
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        ellsi_link link (
            .clk_tx(clk_tx),
            .d     (d[lane]),
            .clk_rx(clk_rx),
            .dout  (link_dout[lane])
        );
    end

    always @* begin
        routed = link_dout;
        if (crossed) begin
            routed[cross_first]  = link_dout[cross_second];
            routed[cross_second] = link_dout[cross_first];
        end
        dout = ((routed ^ inverted ^ flip) & ~stuck_low) | stuck_high;
    end

    ellsi_bus_rx_logic receiver (
        .clk_rx    (clk_rx),
        .dout      (dout),
        .test_en   (test_en),
        .test_rst_n(rx_rst_n),
        .err       (err),
        .lane_err  (lane_err),
        .done      (done),
        .pass      (pass)
    );

    // Icarus gets $isunknown wrong on a concatenation, so we reduce with XOR
    function automatic bit unknown;
        return (^{d, err, lane_err, done, pass}) === 1'bx;
    endfunction

    always @(d, err, lane_err, done, pass)
        if (armed && unknown())
            unknown_events++;

    // Reporting
    function automatic void check(input string name, input string expected, input string seen,
                                  input bit ok);
        $display("%-40s expected %-46s seen %-46s %s", name, expected, seen, ok ? "ok" : "MISS");
        if (!ok)
            failures++;
    endfunction

    function automatic string flags;
        return $sformatf("err %0d lane_err %b done %b pass %b", err, lane_err, done, pass);
    endfunction

    function automatic string held_text(input bit held, input string wanted);
        if (held)
            return {wanted, " throughout"};
        return {"last ", flags()};
    endfunction

    function automatic void clear_faults;
        stuck_low  = 4'b0000;
        stuck_high = 4'b0000;
        inverted   = 4'b0000;
        flip       = 4'b0000;
        crossed    = 1'b0;
    endfunction

    // Bit j of the single link's sequence, x^7 + x^6 + 1 from 7'h7F, taken round the period
    function automatic logic sequence_bit(input int j);
        logic [6:0] state = 7'h7F;
        logic       next_bit;
        int         wrapped = ((j % SEQUENCE_LENGTH) + SEQUENCE_LENGTH) % SEQUENCE_LENGTH;

        for (int k = 0; k <= wrapped; k++) begin
            next_bit = state[6] ^ state[5];
            state    = {state[5:0], next_bit};
        end
        return next_bit;
    endfunction

    // test_rst_n of both ends starts unknown, as at power-up, so that asserting it is an edge
    task automatic power_up;
        #1;
        tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        repeat (2) @(posedge clk_tx);
        #1;
        check("reset at power-up, test_en low", "d 0000 err 0 lane_err 0000 done 0 pass 0",
              $sformatf("d %b %s", d, flags()),
              d === 4'b0000 && err === 8'd0 && lane_err === 4'b0000 && done === 1'b0
              && pass === 1'b0);
        armed = 1'b1;
        if (unknown())
            unknown_events++;
    endtask

    // Test mode with both resets held for two cycles, each end released at its own time after
    // the next rising edge of clk_tx
    task automatic start_test(input realtime tx_release, input realtime rx_release);
        @(negedge clk_tx);
        test_en  = 1'b1;
        tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        repeat (2) @(posedge clk_tx);
        fork
            #(tx_release) tx_rst_n = 1'b1;
            #(rx_release) rx_rst_n = 1'b1;
        join
    endtask

    // Waits at most 200 cycles, then samples midway between edges
    task automatic wait_done(output bit seen);
        seen = 1'b0;
        repeat (200) begin
            @(negedge clk_tx);
            if (done === 1'b1) begin
                seen = 1'b1;
                break;
            end
        end
    endtask

    task automatic run_pattern(input string name, input int count, input logic [3:0] lanes_wrong);
        bit    seen;
        string expected;

        start_test(1.5 * PERIOD, 1.5 * PERIOD);
        wait_done(seen);
        expected = $sformatf("err %0d lane_err %b done 1 pass %b", count, lanes_wrong, count == 0);
        check(name, expected, flags(),
              seen && err === count && lane_err === lanes_wrong && pass === (count == 0));
    endtask

    // Lane k carries the single link's sequence 2k + 1 bits late, so the reset state 7'h7F
    // puts ones on every lane
    task automatic lane_sequences;
        int wrong[LANES] = '{0, 0, 0, 0};
        int total = 0;

        @(negedge clk_tx);
        test_en  = 1'b1;
        tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        repeat (2) @(posedge clk_tx);
        #1;
        check("reset held, test_en high", "d 1111 err 0 lane_err 0000 done 0 pass 0",
              $sformatf("d %b %s", d, flags()),
              d === 4'b1111 && err === 8'd0 && lane_err === 4'b0000 && done === 1'b0
              && pass === 1'b0);

        @(negedge clk_tx);
        tx_rst_n = 1'b1;
        rx_rst_n = 1'b1;
        for (int j = 0; j < SEQUENCE_LENGTH; j++) begin
            @(posedge clk_tx);
            for (int lane = 0; lane < LANES; lane++)
                wrong[lane] += d[lane] !== sequence_bit(j - 1 - 2 * lane);
        end
        foreach (wrong[lane])
            total += wrong[lane];
        check("d after release, lane k 2k+1 bits late", "wrong bits 0 0 0 0 (lanes 0 to 3)",
              $sformatf("wrong bits %0d %0d %0d %0d (lanes 0 to 3)",
                        wrong[0], wrong[1], wrong[2], wrong[3]),
              total == 0);
    endtask

    // Good bus from the same release, then every check after done
    task automatic good_bus;
        bit seen;
        bit steady = 1'b1;

        wait_done(seen);
        check("good bus", "err 0 lane_err 0000 done 1 pass 1", flags(),
              seen && err === 8'd0 && lane_err === 4'b0000 && pass === 1'b1);
        repeat (300) begin
            @(negedge clk_tx);
            steady &= err === 8'd0 && lane_err === 4'b0000 && done === 1'b1 && pass === 1'b1;
        end
        check("good bus, 300 cycles after done", "err 0 lane_err 0000 done 1 pass 1 throughout",
              held_text(steady, "err 0 lane_err 0000 done 1 pass 1"), steady);
    endtask

    // A PRBS7 period holds 64 ones and 63 zeros, on every lane
    task automatic stuck_lanes;
        for (int lane = 0; lane < LANES; lane++) begin
            stuck_low = 4'b0001 << lane;
            run_pattern($sformatf("lane %0d stuck at 0", lane), 64, 4'b0001 << lane);
            clear_faults();
            stuck_high = 4'b0001 << lane;
            run_pattern($sformatf("lane %0d stuck at 1", lane), 63, 4'b0001 << lane);
            clear_faults();
        end
    endtask

    // Crossed lanes carry sequences two or six bits apart, which differ on 64 of 127 bits
    task automatic crossed_lanes;
        crossed      = 1'b1;
        cross_first  = 1;
        cross_second = 2;
        run_pattern("lanes 1 and 2 crossed", 128, 4'b0110);
        cross_first  = 0;
        cross_second = 3;
        run_pattern("lanes 0 and 3 crossed", 128, 4'b1001);
        clear_faults();
    endtask

    // The flip straddles the checker's sampling edge of one bit only
    task automatic one_error;
        bit seen;

        for (int lane = 0; lane < LANES; lane++) begin
            start_test(1.5 * PERIOD, 1.5 * PERIOD);
            repeat (40) @(negedge clk_tx);
            #(PERIOD / 4) flip = 4'b0001 << lane;
            #(PERIOD / 2) flip = 4'b0000;
            wait_done(seen);
            check($sformatf("one injected error on lane %0d", lane),
                  $sformatf("err 1 lane_err %b done 1 pass 0", 4'b0001 << lane), flags(),
                  seen && err === 8'd1 && lane_err === 4'b0001 << lane && pass === 1'b0);
        end
    endtask

    // With every lane inverted err climbs by 4 a bit: 252 after 63 bits, then 255 and never
    // wraps
    task automatic saturation_all_lanes;
        bit         ok = 1'b1;
        int         held = 0;
        logic [7:0] previous = 8'd0;

        inverted = 4'b1111;
        start_test(1.5 * PERIOD, 1.5 * PERIOD);
        repeat (400) begin
            @(negedge clk_tx);
            if (previous == 8'd255) begin
                ok &= err === 8'd255;
                held++;
            end else if (err !== previous)
                ok &= previous == 8'd252 ? err === 8'd255 : err === previous + 8'd4;
            previous = err;
        end
        clear_faults();
        check("err saturates, all lanes inverted", "steps of 4 to 252, then 255 held",
              $sformatf("%0s, last %0d, held %0d cycles", ok ? "steps of 4" : "other steps",
                        err, held),
              ok && held >= 300 && lane_err === 4'b1111);
    endtask

    // From 127 at done, one count a cycle reaches 255 on the 128th cycle after done
    task automatic saturation_one_lane;
        bit         seen;
        bit         held = 1'b1;
        int         reached = 0;
        logic [7:0] previous;

        inverted = 4'b0100;
        start_test(1.5 * PERIOD, 1.5 * PERIOD);
        wait_done(seen);
        previous = err;
        for (int cycle = 1; cycle <= 200; cycle++) begin
            @(negedge clk_tx);
            if (reached == 0 && err === 8'd255)
                reached = cycle;
            if (reached != 0)
                held &= err === 8'd255;
            held &= err >= previous;
            previous = err;
        end
        clear_faults();
        check("err saturates, lane 2 inverted", "255 from cycle 128, held, lane_err 0100",
              $sformatf("255 from cycle %0d, %0s, lane_err %b", reached,
                        held ? "held" : "not held", lane_err),
              seen && reached == 128 && held && lane_err === 4'b0100);
    endtask

    // The clock gate is off here, so only the asynchronous reset can clear the checker
    task automatic reset_with_clock_stopped;
        bit seen;

        stuck_high = 4'b1000;
        start_test(1.5 * PERIOD, 1.5 * PERIOD);
        wait_done(seen);
        clear_faults();
        @(negedge clk_tx);
        test_en = 1'b0;
        repeat (2) @(negedge clk_tx);
        check("flags kept with test_en low", "err 63 lane_err 1000 done 1 pass 0", flags(),
              seen && err === 8'd63 && lane_err === 4'b1000 && done === 1'b1 && pass === 1'b0);

        #(PERIOD / 4);
        tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        #2;
        check("reset with test_en low", "err 0 lane_err 0000 done 0 pass 0", flags(),
              err === 8'd0 && lane_err === 4'b0000 && done === 1'b0 && pass === 1'b0);
    endtask

    // Mission mode: din reaches d and dout on every lane untouched, and the checker stays stopped
    task automatic mission_mode;
        int         d_wrong = 0;
        int         dout_wrong = 0;
        int         changes[LANES] = '{0, 0, 0, 0};
        int         fewest;
        bit         frozen = 1'b1;
        logic [3:0] sent;

        @(negedge clk_tx);
        test_en  = 1'b0;
        tx_rst_n = 1'b0;
        rx_rst_n = 1'b0;
        @(negedge clk_tx);
        tx_rst_n = 1'b1;
        rx_rst_n = 1'b1;
        @(posedge clk_tx);
        sent = din;
        repeat (200) begin
            #(PERIOD / 4) din = $random(seed);
            for (int lane = 0; lane < LANES; lane++)
                changes[lane] += din[lane] !== sent[lane];
            #(PERIOD / 20) d_wrong += d !== din;
            @(posedge clk_tx);
            dout_wrong += dout !== sent;
            sent = din;
            frozen &= err === 8'd0 && lane_err === 4'b0000 && done === 1'b0 && pass === 1'b0;
        end
        fewest = changes[0];
        foreach (changes[lane])
            fewest = changes[lane] < fewest ? changes[lane] : fewest;
        check("test_en low, din to d", "0 of 200 wrong, 50+ changes a lane",
              $sformatf("%0d of 200 wrong, %0d+ changes a lane", d_wrong, fewest),
              d_wrong == 0 && fewest >= 50);
        check("test_en low, din to dout", "0 of 200 words wrong",
              $sformatf("%0d of 200 words wrong", dout_wrong), dout_wrong == 0);
        check("test_en low, checker stopped", "err 0 lane_err 0000 done 0 pass 0 throughout",
              held_text(frozen, "err 0 lane_err 0000 done 0 pass 0"), frozen);
    endtask

    initial begin
        power_up;
        lane_sequences;
        good_bus;
        stuck_lanes;
        crossed_lanes;
        one_error;
        saturation_all_lanes;
        saturation_one_lane;
        reset_with_clock_stopped;
        mission_mode;
        check("unknown outputs after reset", "0 events", $sformatf("%0d events", unknown_events),
              unknown_events == 0);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
