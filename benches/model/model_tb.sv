// aldwake model fit testbench
`timescale 1ns / 1ps

module model_tb;

    localparam real QUIET_DBM = -60.0;
    localparam real BURST_DBM = -40.0;
    localparam real TONE_DBM = -20.0;
    localparam real RAMP_START_DBM = -70.0;
    localparam real RAMP_DB_PER_NS = 0.25e-3;
    localparam real RAMP_NS = 160.0e3;
    localparam real STEP_AT_NS = 600.0;

    logic clk = 1'b0;
    always #0.5 clk = ~clk;

    // Hold the quiet, burst and two-tone levels
    real quiet_emf_v, quiet_if_v;
    real burst_emf_v, burst_if_v;
    real tone_emf_v, tone_if_v;
    aldwake_model #(
`include "model_parameters.svh"
    ) quiet_model (
        .clk(clk), .enable(1'b1), .burst(1'b1), .power_dbm(QUIET_DBM),
        .emf_v(quiet_emf_v), .if_v(quiet_if_v), .amplifier_v(), .detector_v(), .wake(), .ready()
    );
    aldwake_model #(
`include "model_parameters.svh"
    ) burst_model (
        .clk(clk), .enable(1'b1), .burst(1'b1), .power_dbm(BURST_DBM),
        .emf_v(burst_emf_v), .if_v(burst_if_v), .amplifier_v(), .detector_v(), .wake(), .ready()
    );
    aldwake_model #(
`include "model_parameters.svh"
    ) tone_model (
        .clk(clk), .enable(1'b1), .burst(1'b1), .power_dbm(TONE_DBM),
        .emf_v(tone_emf_v), .if_v(tone_if_v), .amplifier_v(), .detector_v(), .wake(), .ready()
    );

    // Ramp the power slowly for the threshold
    // At 0.25 dB/us the detector and comparator lag the ramp by well under 0.1 dB.
    real ramp_dbm = RAMP_START_DBM;
    logic ramp_wake;
    real trip_dbm = 0.0;
    logic tripped = 1'b0;
    always @(posedge clk) ramp_dbm <= RAMP_START_DBM + RAMP_DB_PER_NS * $realtime;
    aldwake_model #(
`include "model_parameters.svh"
    ) ramp_model (
        .clk(clk), .enable(1'b1), .burst(1'b1), .power_dbm(ramp_dbm),
        .emf_v(), .if_v(), .amplifier_v(), .detector_v(), .wake(ramp_wake), .ready()
    );
    always @(posedge ramp_wake)
        if (!tripped) begin
            trip_dbm = ramp_dbm;
            tripped = 1'b1;
        end

    // Step from the quiet level to the burst for the latency
    real step_dbm = QUIET_DBM;
    logic step_wake;
    real wake_at_ns = 0.0;
    logic woke = 1'b0;
    logic step_ready;
    real step_at_ns = -1.0;
    aldwake_model #(
`include "model_parameters.svh"
    ) step_model (
        .clk(clk), .enable(1'b1), .burst(1'b1), .power_dbm(step_dbm),
        .emf_v(), .if_v(), .amplifier_v(), .detector_v(), .wake(step_wake), .ready(step_ready)
    );

    // Step once the model is ready, as the whole-chain latency testbench does
    initial begin
        wait (step_ready);
        #(STEP_AT_NS) step_dbm = BURST_DBM;
        step_at_ns = $realtime;
    end
    always @(posedge step_wake)
        if (!woke) begin
            wake_at_ns = $realtime;
            woke = 1'b1;
        end

    // Report the raw figures once the step has settled and the ramp trips or ends
    initial begin
        wait (step_at_ns > 0.0);
        #2000.0;
        fork
            wait (tripped);
            #(RAMP_NS);
        join_any
        $display("quiet_gain = %.12g", quiet_if_v / quiet_emf_v);
        $display("burst_gain = %.12g", burst_if_v / burst_emf_v);
        $display("tone_gain = %.12g", tone_if_v / tone_emf_v);
        $display("tone_emf_v = %.12g", tone_emf_v);
        if (tripped)
            $display("trip_dbm = %.6f", trip_dbm);
        else
            $display("model_tb: WAKE never rose on the ramp");
        if (woke && wake_at_ns > step_at_ns)
            $display("latency_ns = %.3f", wake_at_ns - step_at_ns);
        else if (woke)
            $display("model_tb: WAKE rose at %.1f ns, before the burst", wake_at_ns);
        else
            $display("model_tb: WAKE never rose after the burst");
        $finish;
    end

endmodule
