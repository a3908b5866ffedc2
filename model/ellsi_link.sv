`timescale 1ns / 1ps

// Real-number model of the Ellsi link, from the launch flop's D input to dout.
// After each clk_tx edge the far end of the line waits a dead time and then settles exponentially
// toward VL or ground, so a short bit leaves its residue on the next. On the rising edge of clk_rx the
// receiver compares the line with VL/2 plus its offset, and dout takes the decision a clock-to-output
// time later and holds it, as the SR latch does. energy_j sums what VDD and VL of both ends deliver.
//
// Defaults are the typical figures at VL 0.40 V, from the block simulations of
// `signoff sim signoff/ellsi.toml model --corner tt` at commit 0066c47 (the redrawn core, extracted,
// test logic in mission mode). The comment on each group names the block deck that gives it.
module ellsi_link #(
    // supplies and receiver offset, set per instance
    parameter real VL = 0.40,
    parameter real VDD = 1.8,
    parameter real OFFSET_MV = -8.999,      // benches/offset.sp without mismatch

    // line at the receiver, from clk_tx at 50% (benches/model/transmit.sp)
    parameter real RISE_DELAY_NS = 1.094,   // to 50% of the swing
    parameter real RISE_SETTLE_NS = 2.265,  // to 90% of the swing
    parameter real FALL_DELAY_NS = 1.299,
    parameter real FALL_SETTLE_NS = 2.760,

    // clk_rx at 50% to dout at 50% (benches/model/receive.sp)
    parameter real OUTPUT_RISE_NS = 1.303,
    parameter real OUTPUT_FALL_NS = 1.301,

    // energy per event (transmit.sp for the line and clk_tx, receive.sp for dout and clk_rx)
    parameter real LINE_PF = 1.1975,        // charge from VL per rising edge over VL
    parameter real RISE_FJ = 77.4,          // TX end, d rising, less the line's charge from VL
    parameter real FALL_FJ = 78.6,
    parameter real OUTPUT_RISE_FJ = 40.6,   // RX end, dout rising, with the line change before it
    parameter real OUTPUT_FALL_FJ = 43.1,
    parameter real CLOCK_TX_FJ = 17.3,      // one clk_tx cycle with d held
    parameter real CLOCK_RX_FJ = 317.8,     // one clk_rx cycle with the decision held

    // static currents with the clocks stopped (transmit.sp and receive.sp)
    parameter real REFERENCE_KOHM = 443.6,  // VL over the current drawn from VL
    parameter real LEAKAGE_UA = 0.0053      // from VDD, both ends
) (
    input  logic clk_tx,
    input  logic d,
    input  logic clk_rx,
    output logic dout
);
    // first-order fit through the 50% and 90% points
    localparam real LN2 = 0.6931472;
    localparam real LN5 = 1.6094379;
    localparam real RISE_TAU_NS = (RISE_SETTLE_NS - RISE_DELAY_NS) / LN5;
    localparam real FALL_TAU_NS = (FALL_SETTLE_NS - FALL_DELAY_NS) / LN5;

    // A slow tail can put the fitted start before the clock edge, so the dead time stops at zero.
    localparam real RISE_DEAD_NS = (RISE_DELAY_NS > LN2 * RISE_TAU_NS) ? RISE_DELAY_NS - LN2 * RISE_TAU_NS : 0.0;
    localparam real FALL_DEAD_NS = (FALL_DELAY_NS > LN2 * FALL_TAU_NS) ? FALL_DELAY_NS - LN2 * FALL_TAU_NS : 0.0;

    localparam real THRESHOLD = VL / 2.0 + OFFSET_MV * 1.0e-3;
    localparam real STATIC_W = VL * VL / (REFERENCE_KOHM * 1.0e3) + VDD * LEAKAGE_UA * 1.0e-6;

    // launch flop and line segment now in progress
    logic launched = 1'bx;
    real line_from = 0.0;
    real line_to = 0.0;
    real segment_start = 0.0;
    real segment_tau = 1.0;

    // receiver
    logic decision = 1'bx;
    real sampled = 0.0;

    // energy from VDD and VL of both ends, in joules
    real energy_j = 0.0;
    real static_until = 0.0;

    initial begin
        dout = 1'bx;
        if (RISE_SETTLE_NS <= RISE_DELAY_NS || FALL_SETTLE_NS <= FALL_DELAY_NS || REFERENCE_KOHM <= 0.0)
            $fatal(1, "ellsi_link %m: each settling time must exceed its delay, and REFERENCE_KOHM be positive");
    end

    function automatic real line_at(input real instant);
        if (instant <= segment_start)
            return line_from;
        return line_to + (line_from - line_to) * $exp(-(instant - segment_start) / segment_tau);
    endfunction

    // The static part is brought up to date on every clock edge, so energy_j is exact there.
    task automatic spend(input real joules);
        energy_j = energy_j + STATIC_W * ($realtime - static_until) * 1.0e-9 + joules;
        static_until = $realtime;
    endtask

    always @(negedge clk_tx or negedge clk_rx) spend(0.0);

    // launch flop and driver
    always @(posedge clk_tx) begin
        spend(CLOCK_TX_FJ * 1.0e-15);

        if (d === 1'b1 && launched !== 1'b1) begin
            // An unknown line is taken from the far rail, the slowest start.
            line_from = (launched === 1'b0) ? line_at($realtime + RISE_DEAD_NS) : 0.0;
            line_to = VL;
            segment_start = $realtime + RISE_DEAD_NS;
            segment_tau = RISE_TAU_NS;
            spend(LINE_PF * 1.0e-12 * VL * VL + RISE_FJ * 1.0e-15);
        end else if (d === 1'b0 && launched !== 1'b0) begin
            line_from = (launched === 1'b1) ? line_at($realtime + FALL_DEAD_NS) : VL;
            line_to = 0.0;
            segment_start = $realtime + FALL_DEAD_NS;
            segment_tau = FALL_TAU_NS;
            spend(FALL_FJ * 1.0e-15);
        end
        launched = (d === 1'b1 || d === 1'b0) ? d : 1'bx;
    end

    // StrongARM decision and SR latch
    always @(posedge clk_rx) begin
        spend(CLOCK_RX_FJ * 1.0e-15);
        sampled = line_at($realtime);

        // an unknown flop leaves the line, and so the decision, unknown
        if (launched === 1'b0 || launched === 1'b1)
            decision = (sampled > THRESHOLD);
        else
            decision = 1'bx;

        if (decision === 1'b1 && dout !== 1'b1) begin
            spend(OUTPUT_RISE_FJ * 1.0e-15);
            dout <= #(OUTPUT_RISE_NS) 1'b1;
        end else if (decision === 1'b0 && dout !== 1'b0) begin
            spend(OUTPUT_FALL_FJ * 1.0e-15);
            dout <= #(OUTPUT_FALL_NS) 1'b0;
        end else if (decision !== 1'b0 && decision !== 1'b1) begin
            dout <= #(OUTPUT_RISE_NS) 1'bx;
        end
    end
endmodule
