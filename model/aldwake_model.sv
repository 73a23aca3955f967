// aldwake real-number model
`timescale 1ns / 1ps

module aldwake_model #(
    // Mixer
    parameter real GM_S = 2.01e-3,
    parameter real LOAD_OHM = 2.578e3,
    parameter real SWITCH_FACTOR = 0.993,
    parameter real IIP3_DBM = 12.6,
    parameter int THIRD_ORDER_SIGN = 1,

    // IF amplifier
    parameter real IF_GAIN_DB = 32.86,
    parameter real IF_LOW_HZ = 0.258e6,
    parameter real IF_HIGH_HZ = 51.8e6,
    parameter real IF_HZ = 10.0e6,
    parameter real IF_SWING_V = 1.02,
    parameter real IF_DELAY_NS = 7.7,

    // Envelope detector
    parameter real DETECTOR_GAIN_PER_V = 0.513,
    parameter real DETECTOR_REST_V = -0.09e-3,
    parameter real DETECTOR_TAU_NS = 56.4,
    parameter real DETECTOR_DELAY_NS = 8.9,

    // Comparator
    parameter real TRIP_V = 17.64e-3,
    parameter real HYSTERESIS_V = 4.78e-3,
    parameter real COMPARATOR_DELAY_NS = 45.4,

    // Enable
    parameter real WAKEUP_NS = 3000.0,

    // Model step
    parameter real STEP_NS = 1.0
) (
    input  logic clk,
    input  logic enable,
    input  logic burst,
    input  real  power_dbm,
    output real  emf_v,
    output real  if_v,
    output real  amplifier_v,
    output real  detector_v,
    output logic wake,
    output logic ready
);

    localparam real PI = 3.141592653589793;
    localparam real SOURCE_OHM = 200.0;

    // Derive the small-signal chain
    localparam real CONVERSION_GAIN = (2.0 / PI) * GM_S * LOAD_OHM * SWITCH_FACTOR;
    localparam real IIP3_EMF_V = $sqrt(SOURCE_OHM * 1.0e-3 * 10.0 ** (IIP3_DBM / 10.0));
    localparam real IF_GAIN = 10.0 ** (IF_GAIN_DB / 20.0)
        / $sqrt(1.0 + (IF_HZ / IF_HIGH_HZ) ** 2)
        / $sqrt(1.0 + (IF_LOW_HZ / IF_HZ) ** 2);
    localparam int IF_DELAY_STEPS = $rtoi(IF_DELAY_NS / STEP_NS + 0.5);
    localparam int DETECTOR_DELAY_STEPS = $rtoi(DETECTOR_DELAY_NS / STEP_NS + 0.5);
    localparam int COMPARATOR_DELAY_STEPS = $rtoi(COMPARATOR_DELAY_NS / STEP_NS + 0.5);
    localparam int WAKEUP_STEPS = $rtoi(WAKEUP_NS / STEP_NS + 0.5);

    // Take the source EMF amplitude of the tone
    always @* emf_v = burst ? $sqrt(SOURCE_OHM * 1.0e-3 * 10.0 ** (power_dbm / 10.0)) : 0.0;

    // Apply the third-order term
    // A single tone changes its gain by A^2 / A_IIP3^2, up for an expansive
    // term (THIRD_ORDER_SIGN = 1) and down for a compressive one (-1). The
    // compressive output is held at its peak, reached at A_IIP3 / sqrt(3).
    real distorted_v;
    always @* begin
        if (THIRD_ORDER_SIGN > 0 || emf_v < IIP3_EMF_V / $sqrt(3.0))
            distorted_v = emf_v * (1.0 + THIRD_ORDER_SIGN * emf_v ** 2 / IIP3_EMF_V ** 2);
        else
            distorted_v = IIP3_EMF_V * 2.0 / (3.0 * $sqrt(3.0));
    end
    always @* if_v = CONVERSION_GAIN * distorted_v;

    // Delay the IF envelope by the group delay of the mixer load and the IF amplifier
    real if_history [0:IF_DELAY_STEPS];
    always @(posedge clk) begin
        if_history[0] <= if_v;
        for (int index = 1; index <= IF_DELAY_STEPS; index++)
            if_history[index] <= if_history[index - 1];
    end

    // Amplify and limit softly at the output swing
    assign amplifier_v = IF_SWING_V * $tanh(IF_GAIN * if_history[IF_DELAY_STEPS] / IF_SWING_V);

    // Rectify by the square law
    real detector_target_v;
    always @* detector_target_v = DETECTOR_REST_V + DETECTOR_GAIN_PER_V * amplifier_v ** 2;

    // Delay the rectified level by the detector's dead time
    // The first peaks of a starting tone come a quarter IF period late, so the
    // filtered level starts to rise only after a few nanoseconds.
    real target_history [0:DETECTOR_DELAY_STEPS];
    initial
        for (int index = 0; index <= DETECTOR_DELAY_STEPS; index++)
            target_history[index] = DETECTOR_REST_V;
    always @(posedge clk) begin
        target_history[0] <= detector_target_v;
        for (int index = 1; index <= DETECTOR_DELAY_STEPS; index++)
            target_history[index] <= target_history[index - 1];
    end

    // Filter by the RC
    initial detector_v = DETECTOR_REST_V;
    always @(posedge clk)
        detector_v <= detector_v + (target_history[DETECTOR_DELAY_STEPS] - detector_v) * STEP_NS / DETECTOR_TAU_NS;

    // Compare with hysteresis
    logic decision;
    logic above;
    always @* above = decision ? detector_v > TRIP_V - HYSTERESIS_V : detector_v > TRIP_V;

    // Hold each decision for the comparator's delay
    // The delay is fitted behind the model's own detector crossing on a -40 dBm
    // burst, so it is longer than that of a clean step on the comparator alone.
    int pending_steps;
    initial begin
        decision = 1'b0;
        pending_steps = 0;
    end
    always @(posedge clk) begin
        if (above == decision)
            pending_steps <= 0;
        else if (pending_steps + 1 >= COMPARATOR_DELAY_STEPS) begin
            decision <= above;
            pending_steps <= 0;
        end else
            pending_steps <= pending_steps + 1;
    end

    // Raise READY once EN has stayed high for the wake-up delay
    int enabled_steps;
    initial enabled_steps = 0;
    always @(posedge clk or negedge enable) begin
        if (!enable)
            enabled_steps <= 0;
        else if (enabled_steps < WAKEUP_STEPS)
            enabled_steps <= enabled_steps + 1;
    end
    assign ready = enable && enabled_steps >= WAKEUP_STEPS;

    // Hold WAKE low until READY
    assign wake = ready && decision;

endmodule
