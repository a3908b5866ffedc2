`timescale 1ns / 1ps

// Self-checking testbench of the self-test logic around the link model
module ellsi_logic_tb;
    localparam realtime PERIOD = 20.0;
    localparam int SEED = 7;

    typedef enum {
        CLEAN,
        STUCK_LOW,
        STUCK_HIGH,
        INVERTED,
        ONE_BIT_LATE,
        OFFSET_RECEIVER
    } fault_kind;

    logic       clk_tx = 1'b0;
    logic       clk_rx;
    logic       din = 1'b0;
    logic       test_en = 1'b0;
    logic       tx_rst_n;
    logic       rx_rst_n;
    logic       d;
    logic       link_dout;
    logic       offset_dout;
    logic       late_dout = 1'b0;
    logic       flip = 1'b0;
    logic       dout;
    logic [7:0] err;
    logic       done;
    logic       pass;

    fault_kind fault = CLEAN;
    int        failures = 0;
    int        seed = SEED;

    always #(PERIOD / 2) clk_tx = ~clk_tx;
    assign clk_rx = ~clk_tx;

    // Link under test
    ellsi_tx_logic transmitter (
        .clk_tx    (clk_tx),
        .din       (din),
        .test_en   (test_en),
        .test_rst_n(tx_rst_n),
        .d         (d)
    );

    // The model holds the launch flop, so d goes straight to it
    ellsi_link link (
        .clk_tx(clk_tx),
        .d     (d),
        .clk_rx(clk_rx),
        .dout  (link_dout)
    );

    // A receiver whose offset lifts the threshold above VL decides 0 on every bit
    ellsi_link #(
        .OFFSET_MV(250.0)
    ) offset_link (
        .clk_tx(clk_tx),
        .d     (d),
        .clk_rx(clk_rx),
        .dout  (offset_dout)
    );

    // Faults on dout, between the model and the checker
    always @(link_dout) late_dout <= #(PERIOD) link_dout;

    always_comb
        case (fault)
            STUCK_LOW:       dout = 1'b0;
            STUCK_HIGH:      dout = 1'b1;
            INVERTED:        dout = ~link_dout;
            ONE_BIT_LATE:    dout = late_dout ^ flip;
            OFFSET_RECEIVER: dout = offset_dout;
            default:         dout = link_dout ^ flip;
        endcase

    ellsi_rx_logic receiver (
        .clk_rx    (clk_rx),
        .dout      (dout),
        .test_en   (test_en),
        .test_rst_n(rx_rst_n),
        .err       (err),
        .done      (done),
        .pass      (pass)
    );

    // Reporting
    function automatic void check(input string name, input string expected, input string seen,
                                  input bit ok);
        $display("%-38s expected %-34s seen %-34s %s", name, expected, seen, ok ? "ok" : "MISS");
        if (!ok)
            failures++;
    endfunction

    function automatic string flags(input logic [7:0] count, input logic is_done,
                                    input logic is_pass);
        return $sformatf("err %0d done %0d pass %0d", count, is_done, is_pass);
    endfunction

    function automatic string held_text(input bit held, input string wanted);
        if (held)
            return {wanted, " throughout"};
        return {"last ", flags(err, done, pass)};
    endfunction

    // Test mode with both resets held for two cycles. Each end is released at its own time
    // after the next rising edge of clk_tx.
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

    task automatic run_pattern(input string name, input realtime tx_release,
                               input realtime rx_release, input int least, input int most);
        bit    seen;
        string expected;

        start_test(tx_release, rx_release);
        wait_done(seen);
        if (least == 0)
            expected = "err 0 done 1 pass 1";
        else if (least == most)
            expected = $sformatf("err %0d done 1 pass 0", least);
        else
            expected = $sformatf("err %0d to %0d done 1 pass 0", least, most);
        check(name, expected, flags(err, done, pass),
              seen && err >= least && err <= most && pass === (least == 0));
    endtask

    // Good link, then every check after done
    task automatic good_link;
        bit steady = 1'b1;

        run_pattern("good link", 1.5 * PERIOD, 1.5 * PERIOD, 0, 0);
        repeat (300) begin
            @(negedge clk_tx);
            steady &= err === 8'd0 && done === 1'b1 && pass === 1'b1;
        end
        check("good link, 300 cycles after done", "err 0 done 1 pass 1 throughout",
              held_text(steady, "err 0 done 1 pass 1"), steady);
    endtask

    task automatic release_instants;
        realtime offsets[5] = '{5.0, 7.5, 10.0, 12.5, 15.0};

        foreach (offsets[i])
            run_pattern($sformatf("both ends released %.1f ns after edge", offsets[i]),
                        PERIOD + offsets[i], PERIOD + offsets[i], 0, 0);
    endtask

    task automatic checker_one_edge_off;
        run_pattern("checker released one edge early", 1.5 * PERIOD, 0.5 * PERIOD, 63, 64);
        run_pattern("checker released one edge late", 1.5 * PERIOD, 2.5 * PERIOD, 63, 64);
    endtask

    // A PRBS7 period holds 64 ones and 63 zeros
    task automatic dout_faults;
        fault = STUCK_LOW;
        run_pattern("dout stuck at 0", 1.5 * PERIOD, 1.5 * PERIOD, 64, 64);
        fault = STUCK_HIGH;
        run_pattern("dout stuck at 1", 1.5 * PERIOD, 1.5 * PERIOD, 63, 63);
        fault = INVERTED;
        run_pattern("dout inverted", 1.5 * PERIOD, 1.5 * PERIOD, 127, 127);
        fault = ONE_BIT_LATE;
        run_pattern("dout one bit late", 1.5 * PERIOD, 1.5 * PERIOD, 63, 64);
        fault = OFFSET_RECEIVER;
        run_pattern("model with 250 mV receiver offset", 1.5 * PERIOD, 1.5 * PERIOD, 64, 64);
        fault = CLEAN;
    endtask

    // The flip straddles the checker's sampling edge of one bit only
    task automatic one_error;
        bit seen;

        start_test(1.5 * PERIOD, 1.5 * PERIOD);
        repeat (40) @(negedge clk_tx);
        #(PERIOD / 4) flip = 1'b1;
        #(PERIOD / 2) flip = 1'b0;
        wait_done(seen);
        check("one injected error", "err 1 done 1 pass 0", flags(err, done, pass),
              seen && err === 8'd1 && pass === 1'b0);
    endtask

    // From 127 at done, one count a cycle reaches 255 on the 128th cycle after done
    task automatic saturation;
        bit         seen;
        bit         held = 1'b1;
        int         reached = 0;
        logic [7:0] previous;

        fault = INVERTED;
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
        fault = CLEAN;
        check("err saturates, inverted dout", "255 from cycle 128, held",
              $sformatf("255 from cycle %0d, %0s", reached, held ? "held" : "not held"),
              seen && reached == 128 && held);
    endtask

    // Mission mode: din reaches d and dout untouched, and the checker stays stopped
    task automatic mission_mode;
        int   d_wrong = 0;
        int   dout_wrong = 0;
        int   changes = 0;
        bit   frozen = 1'b1;
        logic sent;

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
            changes += din !== sent;
            #(PERIOD / 20) d_wrong += d !== din;
            @(posedge clk_tx);
            dout_wrong += dout !== sent;
            sent = din;
            frozen &= err === 8'd0 && done === 1'b0 && pass === 1'b0;
        end
        check("test_en low, din to d", "0 of 200 wrong, 50+ changes",
              $sformatf("%0d of 200 wrong, %0d changes", d_wrong, changes),
              d_wrong == 0 && changes >= 50);
        check("test_en low, din to dout", "0 of 200 bits wrong",
              $sformatf("%0d of 200 bits wrong", dout_wrong), dout_wrong == 0);
        check("test_en low, checker stopped", "err 0 done 0 pass 0 throughout",
              held_text(frozen, "err 0 done 0 pass 0"), frozen);
    endtask

    initial begin
        good_link;
        release_instants;
        checker_one_edge_off;
        dout_faults;
        one_error;
        saturation;
        mission_mode;
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
