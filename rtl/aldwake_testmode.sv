// aldwake production test logic

module aldwake_testmode (
    input  logic TCLK,
    input  logic TRST_N,
    input  logic TESTEN,
    input  logic WAKE,
    input  logic READY,
    output logic TDO,
    output logic TDO_VALID
);

    localparam int WINDOW_CYCLES = 1024;
    localparam int COUNT_BITS = 8;

    // WAITING follows reset and the shift, and leaves only when TESTEN is seen low
    typedef enum logic [1:0] {
        WAITING,
        ARMED,
        COUNTING,
        SHIFTING
    } test_state;

    // Synchronise the release of TRST_N
    logic reset_first_stage;
    logic reset_n;
    always_ff @(posedge TCLK or negedge TRST_N) begin
        if (!TRST_N) begin
            reset_first_stage <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_first_stage <= 1'b1;
            reset_n <= reset_first_stage;
        end
    end

    // Synchronise WAKE and READY, each through two flops
    logic [1:0] input_first_stage;
    logic [1:0] input_synchronised;
    always_ff @(posedge TCLK or negedge reset_n) begin
        if (!reset_n) begin
            input_first_stage <= '0;
            input_synchronised <= '0;
        end else begin
            input_first_stage <= {READY, WAKE};
            input_synchronised <= input_first_stage;
        end
    end
    logic wake_synchronised;
    logic ready_synchronised;
    assign wake_synchronised = input_synchronised[0];
    assign ready_synchronised = input_synchronised[1];

    test_state state;
    logic [$clog2(WINDOW_CYCLES) - 1:0] window_cycle;
    logic [COUNT_BITS - 1:0] wake_count;
    logic [COUNT_BITS - 1:0] shift_register;
    logic [$clog2(COUNT_BITS) - 1:0] shift_bit;
    logic wake_armed;

    // Count an assertion only after WAKE was seen low inside the window
    // wake_armed is low in the window's first cycle, so a WAKE already high
    // at the opening must fall and rise again before it counts.
    logic wake_assertion;
    logic [COUNT_BITS - 1:0] next_count;
    always_comb begin
        wake_assertion = wake_synchronised && wake_armed;
        if (wake_assertion && wake_count != {COUNT_BITS{1'b1}})
            next_count = wake_count + 1'b1;
        else
            next_count = wake_count;
    end

    // Run the window and the shift
    always_ff @(posedge TCLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= WAITING;
            window_cycle <= '0;
            wake_count <= '0;
            wake_armed <= 1'b0;
            shift_register <= '0;
            shift_bit <= '0;
            TDO_VALID <= 1'b0;
        end else if (!TESTEN) begin
            state <= ARMED;
            window_cycle <= '0;
            wake_count <= '0;
            wake_armed <= 1'b0;
            shift_register <= '0;
            shift_bit <= '0;
            TDO_VALID <= 1'b0;
        end else begin
            case (state)
                ARMED: begin
                    if (ready_synchronised)
                        state <= COUNTING;
                end

                // READY low drops the window without a frame and waits for
                // READY again, because WAKE is not valid while it is low. It
                // wins over the window's last cycle.
                COUNTING: begin
                    if (!ready_synchronised) begin
                        state <= ARMED;
                        window_cycle <= '0;
                        wake_count <= '0;
                        wake_armed <= 1'b0;
                    end else begin
                        wake_armed <= !wake_synchronised;
                        wake_count <= next_count;
                        window_cycle <= window_cycle + 1'b1;
                        if (window_cycle == WINDOW_CYCLES - 1) begin
                            state <= SHIFTING;
                            wake_armed <= 1'b0;
                            shift_register <= next_count;
                            TDO_VALID <= 1'b1;
                        end
                    end
                end

                // A started shift ignores READY, because its count is complete
                SHIFTING: begin
                    shift_register <= {shift_register[COUNT_BITS - 2:0], 1'b0};
                    shift_bit <= shift_bit + 1'b1;
                    if (shift_bit == COUNT_BITS - 1) begin
                        state <= WAITING;
                        TDO_VALID <= 1'b0;
                    end
                end

                default: begin
                end
            endcase
        end
    end

    // Shift the count out MSB first
    // The register is empty outside the shift, so TDO is low there.
    assign TDO = shift_register[COUNT_BITS - 1];

endmodule
