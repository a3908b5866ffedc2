`timescale 1ns / 1ps

// Model bench: the link bench's pattern and clocks through PARTS instances of ellsi_link
module ellsi_link_tb;
    // PARTS, the pattern's length and timing, the model's parameters and part_offset_mv(),
    // written beside the run by benches/model/model.py
    `include "link_parameters.svh"

    logic clk_tx = 1'b0;
    logic clk_rx = 1'b0;
    logic d;
    logic [PARTS-1:0] dout;
    logic pattern [0:BITS-1];

    integer launch_edge = -1;
    integer sample_edge = -1;
    real energy_start = 0.0;
    real energy_stop = 0.0;

    initial begin
        $readmemb("pattern.txt", pattern);
        if (pattern[BITS-1] !== 1'b0 && pattern[BITS-1] !== 1'b1) begin
            $display("pattern.txt holds fewer than %0d bits", BITS);
            $fatal(1);
        end
        d = pattern[0];
    end

    // clocks and data as the link bench makes them: d changes half a period before each clk_tx edge
    initial begin
        #(FIRST_EDGE_NS);
        repeat (BITS + 3) begin
            launch_edge = launch_edge + 1;
            clk_tx = 1'b1;
            #(PERIOD_NS / 2.0) clk_tx = 1'b0;
            if (launch_edge + 1 < BITS)
                d = pattern[launch_edge + 1];
            #(PERIOD_NS / 2.0);
        end
        $display("energy_fj = %.4f", (energy_stop - energy_start) / COUNT * 1.0e15);
        $finish;
    end

    initial begin
        #(FIRST_EDGE_NS + CLK_RX_PHASE_NS);
        forever begin
            sample_edge = sample_edge + 1;
            clk_rx = 1'b1;
            #(PERIOD_NS / 2.0) clk_rx = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    // Energy is read just before edges PREAMBLE and PREAMBLE + COUNT, the link bench's window.
    initial begin
        #(FIRST_EDGE_NS + PREAMBLE * PERIOD_NS - 0.001);
        energy_start = part[0].link.energy_j;
        #(COUNT * PERIOD_NS);
        energy_stop = part[0].link.energy_j;
    end

    genvar i;
    generate
        for (i = 0; i < PARTS; i = i + 1) begin : part
            ellsi_link #(
                .VL(VL), .VDD(VDD), .OFFSET_MV(part_offset_mv(i)),
                .RISE_DELAY_NS(RISE_DELAY_NS), .RISE_SETTLE_NS(RISE_SETTLE_NS),
                .FALL_DELAY_NS(FALL_DELAY_NS), .FALL_SETTLE_NS(FALL_SETTLE_NS),
                .OUTPUT_RISE_NS(OUTPUT_RISE_NS), .OUTPUT_FALL_NS(OUTPUT_FALL_NS),
                .LINE_PF(LINE_PF), .RISE_FJ(RISE_FJ), .FALL_FJ(FALL_FJ),
                .OUTPUT_RISE_FJ(OUTPUT_RISE_FJ), .OUTPUT_FALL_FJ(OUTPUT_FALL_FJ),
                .CLOCK_TX_FJ(CLOCK_TX_FJ), .CLOCK_RX_FJ(CLOCK_RX_FJ),
                .REFERENCE_KOHM(REFERENCE_KOHM), .LEAKAGE_UA(LEAKAGE_UA)
            ) link (
                .clk_tx(clk_tx), .d(d), .clk_rx(clk_rx), .dout(dout[i])
            );

            integer errors = 0;
            real distance_mv;
            real margin_mv = 1.0e9;

            // bit j reaches the system register on clk_tx edge j + 1, as in the link bench
            always @(posedge clk_tx)
                if (launch_edge >= PREAMBLE + 1 && launch_edge <= PREAMBLE + COUNT)
                    if (dout[i] !== pattern[launch_edge - 1])
                        errors = errors + 1;

            // signed distance of the sampled line from the threshold, positive when right
            always @(posedge clk_rx)
                if (sample_edge >= PREAMBLE && sample_edge < PREAMBLE + COUNT) begin
                    #0.001;
                    distance_mv = (link.sampled - VL / 2.0 - part_offset_mv(i) * 1.0e-3) * 1.0e3;
                    if (pattern[sample_edge] !== 1'b1)
                        distance_mv = -distance_mv;
                    if (distance_mv < margin_mv)
                        margin_mv = distance_mv;
                end

            final $display("part %0d offset_mv %.3f errors %0d margin_mv %.3f",
                           i, part_offset_mv(i), errors, margin_mv);
        end
    endgenerate
endmodule
