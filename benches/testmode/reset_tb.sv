// aldwake test logic reset test
`timescale 1ns / 1ps

module reset_tb;

    localparam real TCLK_PERIOD_NS = 100.0;

    logic TCLK = 1'bx;
    logic TRST_N = 1'bx;
    logic TESTEN = 1'bx;
    logic WAKE = 1'bx;
    logic READY = 1'bx;
    wire TDO;
    wire TDO_VALID;
    aldwake_testmode dut (
        .TCLK(TCLK),
        .TRST_N(TRST_N),
        .TESTEN(TESTEN),
        .WAKE(WAKE),
        .READY(READY),
        .TDO(TDO),
        .TDO_VALID(TDO_VALID)
    );

    // Give an input 0, 1 or unknown from a fixed seed
    int seed = 7;
    function automatic logic scrambled();
        case ($unsigned($random(seed)) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    // Sample the outputs every 10 ns and count those ever unknown
    // Each output is checked alone, because Icarus 13 reads $isunknown of a
    // concatenation of nets as unknown.
    int unknown_outputs = 0;
    task automatic check_outputs(input string phase, input int samples);
        int tdo_unknown = 0;
        int valid_unknown = 0;
        int high_samples = 0;
        repeat (samples) begin
            #10.0;
            tdo_unknown += $isunknown(TDO);
            valid_unknown += $isunknown(TDO_VALID);
            if (TDO === 1'b1 || TDO_VALID === 1'b1)
                high_samples++;
        end
        unknown_outputs += (tdo_unknown > 0) + (valid_unknown > 0);
        $display("phase %s: of %0d samples, TDO unknown in %0d, TDO_VALID unknown in %0d, an output high in %0d",
            phase, samples, tdo_unknown, valid_unknown, high_samples);
    endtask

    logic clock_running = 1'b0;
    always begin
        wait (clock_running);
        TCLK = 1'b1;
        #(TCLK_PERIOD_NS / 2.0);
        TCLK = 1'b0;
        #(TCLK_PERIOD_NS / 2.0);
    end

    logic inputs_scrambled = 1'b0;
    always begin
        wait (inputs_scrambled);
        #(37.0);
        TESTEN = scrambled();
        WAKE = scrambled();
        READY = scrambled();
    end

    initial begin
        // Assert reset with the clock stopped and every input unknown
        #(7.0) TRST_N = 1'b0;
        check_outputs("reset_clock_stopped", 20);

        // Run the clock and scramble the inputs while reset is held
        clock_running = 1'b1;
        inputs_scrambled = 1'b1;
        check_outputs("reset_inputs_changing", 500);

        // Release reset between clock edges with TESTEN low, READY high and WAKE still scrambled
        // TESTEN and READY are set after the scrambler's last pending change.
        @(posedge TCLK);
        inputs_scrambled = 1'b0;
        #(40.0) TESTEN = 1'b0;
        READY = 1'b1;
        fork
            repeat (200) begin
                #(37.0);
                WAKE = scrambled();
            end
        join_none
        #(41.0) TRST_N = 1'b1;
        check_outputs("released_testen_low", 2000);

        $display("reset_unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
