// aldwake test logic testbench
`timescale 1ns / 1ps

module testmode_tb;

    localparam real TCLK_PERIOD_NS = 100.0;
    localparam int WINDOW_CYCLES = 1024;
    localparam int COUNT_BITS = 8;
    localparam int BIT_NS = 1000;
    localparam int CYCLE_LIMIT = 40000;
    localparam real ONE_DBM = -40.0;
    localparam real DROPPED_DBM = -60.0;

    // The tester drives TESTEN this long after a TCLK rise
    localparam real TESTEN_DELAY_NS = 10.0;

    // TCLK's first rise falls at no simple fraction of the 1 us bit grid
    localparam real TCLK_PHASE_NS = 37.3;

    // READY passes two flops, and the window opens at the next TCLK rise
    localparam int READY_TO_OPENING = 3;

    // Clocks
    logic model_clock = 1'b0;
    always #0.5 model_clock = ~model_clock;

    logic TCLK = 1'b0;
    initial begin
        #(TCLK_PHASE_NS);
        forever begin
            TCLK = 1'b1;
            #(TCLK_PERIOD_NS / 2.0);
            TCLK = 1'b0;
            #(TCLK_PERIOD_NS / 2.0);
        end
    end

    // Chain model, enabled by the bench as the PMIC would
    logic EN = 1'b1;
    wire READY;
    logic burst = 1'b0;
    real power_dbm = ONE_DBM;
    real emf_v;
    real if_v;
    real amplifier_v;
    real detector_v;
    logic chain_wake;
    aldwake_model chain (
        .clk(model_clock),
        .enable(EN),
        .burst(burst),
        .power_dbm(power_dbm),
        .emf_v(emf_v),
        .if_v(if_v),
        .amplifier_v(amplifier_v),
        .detector_v(detector_v),
        .wake(chain_wake),
        .ready(READY)
    );

    // WAKE from the chain, or driven directly where the chain is too slow
    logic direct = 1'b0;
    logic direct_wake = 1'b0;
    wire WAKE = direct ? direct_wake : chain_wake;

    // Test logic
    logic TRST_N = 1'b0;
    logic TESTEN = 1'b0;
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

    // Count TCLK cycles and stop at the limit
    int cycle = 0;
    always @(posedge TCLK) begin
        cycle = cycle + 1;
        if (cycle > CYCLE_LIMIT) begin
            $display("testmode_bench: stopped at the limit of %0d TCLK cycles", CYCLE_LIMIT);
            $finish;
        end
    end

    // Sample the outputs in the middle of each cycle, as the tester does
    int frames;
    int valid_samples;
    int first_valid_cycle;
    int tdo_outside_frame;
    int unknown_samples;
    logic [COUNT_BITS - 1:0] received;
    logic valid_previous = 1'b0;
    // Each output is checked alone, because Icarus 13 reads $isunknown of a
    // concatenation of nets as unknown.
    always @(negedge TCLK) begin
        if ($isunknown(TDO) || $isunknown(TDO_VALID)) begin
            unknown_samples = unknown_samples + 1;
        end else if (TDO_VALID) begin
            if (!valid_previous) begin
                frames = frames + 1;
                if (frames == 1)
                    first_valid_cycle = cycle;
            end
            valid_samples = valid_samples + 1;
            if (frames == 1)
                received = {received[COUNT_BITS - 2:0], TDO};
        end else if (TDO) begin
            tdo_outside_frame = tdo_outside_frame + 1;
        end
        valid_previous = (TDO_VALID === 1'b1);
    end

    // Count WAKE assertions while the bench marks a window open
    int wake_rises;
    logic window_marked = 1'b0;
    always @(posedge WAKE)
        if (window_marked)
            wake_rises = wake_rises + 1;

    task automatic clear_monitor();
        frames = 0;
        valid_samples = 0;
        first_valid_cycle = -1;
        tdo_outside_frame = 0;
        unknown_samples = 0;
        received = '0;
        wake_rises = 0;
    endtask

    // Return in the middle of the target cycle, where the count is settled
    task automatic wait_until_cycle(input int target);
        while (cycle < target)
            @(negedge TCLK);
    endtask

    // Mark a window from its opening for its 1024 cycles
    // Each mark has its own number, so a window that READY drops cannot close a later one.
    int mark_number = 0;
    task automatic mark_window(input int opening);
        int own_number;
        mark_number = mark_number + 1;
        own_number = mark_number;
        fork
            begin
                wait_until_cycle(opening);
                if (mark_number == own_number)
                    window_marked = 1'b1;
                wait_until_cycle(opening + WINDOW_CYCLES - 2);
                if (mark_number == own_number)
                    window_marked = 1'b0;
            end
        join_none
    endtask

    task automatic unmark_window();
        mark_number = mark_number + 1;
        window_marked = 1'b0;
    endtask

    task automatic set_testen(input logic level);
        @(posedge TCLK);
        #(TESTEN_DELAY_NS) TESTEN = level;
    endtask

    // Open a window with READY high and return the cycle of its first TCLK edge
    task automatic open_window(output int opening);
        set_testen(1'b0);
        repeat (2) @(posedge TCLK);
        clear_monitor();
        set_testen(1'b1);
        opening = cycle + 1;
        mark_window(opening);
    endtask

    // Return the opening of a window that waits with TESTEN high for READY
    task automatic await_ready(output int opening);
        @(posedge READY);
        opening = cycle + READY_TO_OPENING;
        mark_window(opening);
    endtask

    // Play a pattern of 1 us bits: 1 is a -40 dBm one, d a dropped one, 0 no burst
    // A dropped one is played at -60 dBm, below the chain's threshold.
    task automatic play(input string pattern);
        for (int index = 0; index < pattern.len(); index++) begin
            case (pattern[index])
                "1": begin
                    power_dbm = ONE_DBM;
                    burst = 1'b1;
                end
                "d": begin
                    power_dbm = DROPPED_DBM;
                    burst = 1'b1;
                end
                default: burst = 1'b0;
            endcase
            #(BIT_NS);
        end
        burst = 1'b0;
        power_dbm = ONE_DBM;
    endtask

    // Count the runs of received ones
    function automatic int assertions(input string pattern);
        int runs = 0;
        logic previous = 1'b0;
        for (int index = 0; index < pattern.len(); index++) begin
            if (pattern[index] == "1" && !previous)
                runs++;
            previous = (pattern[index] == "1");
        end
        return runs;
    endfunction

    function automatic string repeat_text(input string text, input int times);
        string result = "";
        for (int index = 0; index < times; index++)
            result = {result, text};
        return result;
    endfunction

    // Judge one frame against its expected count
    int failures = 0;
    task automatic judge_frame(input int opening, input int expected, output bit ok, output string summary);
        ok = frames == 1 && valid_samples == COUNT_BITS && first_valid_cycle - opening == WINDOW_CYCLES
            && received == expected && tdo_outside_frame == 0 && unknown_samples == 0;
        summary = $sformatf("count %0d expected %0d, %0d frame(s) of %0d bits at cycle %0d, %0d TDO high outside, %0d unknown",
            received, expected, frames, valid_samples, first_valid_cycle - opening, tdo_outside_frame, unknown_samples);
    endtask

    // Print one line a case, with its status first
    task automatic report(input string name, input bit ok, input string summary, input string status);
        if (!ok) begin
            failures = failures + 1;
            status = "FAIL";
        end
        $display("case %s %s: %s", name, status, summary);
    endtask

    // Run one window on a pattern that starts lead_ns after the opening
    task automatic run_window(input string pattern, input int lead_ns, output int opening);
        open_window(opening);
        fork
            begin
                #(lead_ns);
                play(pattern);
            end
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + COUNT_BITS + 4);
    endtask

    // Watch that no frame comes while TESTEN stays as it is
    task automatic watch_quiet(input int cycles, output bit quiet, output string summary);
        clear_monitor();
        repeat (cycles) @(negedge TCLK);
        quiet = frames == 0 && tdo_outside_frame == 0 && unknown_samples == 0;
        summary = $sformatf("%0d frame(s) in the next %0d cycles", frames, cycles);
    endtask

    // Cases
    string clean_pattern;
    string dropped_pattern;
    int clean_count;

    initial begin
        int opening;
        bit ok;
        bit quiet;
        string summary;
        string quiet_summary;
        string pattern;
        int expected;
        bit wake_at_opening;
        int partial_samples;
        logic [COUNT_BITS - 1:0] partial_bits;
        bit partial_ok;
        int testen_cycle;
        int first_opening;

        clear_monitor();

        // Reset with TESTEN low, released between TCLK edges
        #(TCLK_PERIOD_NS * 5.0 + 13.0) TRST_N = 1'b1;
        repeat (4) @(posedge TCLK);

        // Wait for READY, with EN high from the start
        wait (READY === 1'b1);
        repeat (4) @(posedge TCLK);

        // Clean isolated ones, spaced by one to four zeros
        clean_pattern = {repeat_text("10", 10), repeat_text("100", 8), repeat_text("1000", 6), repeat_text("10000", 6)};
        run_window(clean_pattern, 2317, opening);
        clean_count = assertions(clean_pattern);
        judge_frame(opening, clean_count, ok, summary);
        ok &= wake_rises == clean_count;
        report("clean", ok, $sformatf("%s, %0d WAKE assertions", summary, wake_rises), "pass");

        // The same pattern with four ones dropped
        dropped_pattern = clean_pattern;
        for (int index = 0; index < dropped_pattern.len(); index++)
            if (index == 0 || index == 26 || index == 52 || index == 88)
                dropped_pattern[index] = "d";
        expected = assertions(dropped_pattern);
        run_window(dropped_pattern, 2317, opening);
        judge_frame(opening, expected, ok, summary);
        ok &= wake_rises == expected && expected == clean_count - 4;
        report("dropped_bits", ok, $sformatf("%s, 4 drops remove %0d counts", summary, clean_count - int'(received)), "pass");

        // A drop at the end of a run of ones leaves the count unchanged
        pattern = {repeat_text("1110", 6), "11d0", "1110", "11d0", "1110", "11d0", repeat_text("1110", 3)};
        expected = assertions(pattern);
        run_window(pattern, 3141, opening);
        judge_frame(opening, expected, ok, summary);
        ok &= wake_rises == expected && expected == 14;
        report("dr11_drop_run_end", ok,
            $sformatf("%s, 3 drops at the ends of 14 runs", summary), "blind_spot");

        // A drop inside a run of ones splits the run in two
        pattern = {repeat_text("1110", 6), "1d10", "1110", "1d10", repeat_text("1110", 5)};
        expected = assertions(pattern);
        run_window(pattern, 4669, opening);
        judge_frame(opening, expected, ok, summary);
        ok &= wake_rises == expected && expected == 16;
        report("dr11_drop_run_inside", ok,
            $sformatf("%s, 2 drops inside 14 runs", summary), "blind_spot");

        // WAKE high when TESTEN rises is not counted
        // The burst starts 3 us before the opening and lasts 6 us.
        pattern = {"111111", repeat_text("0100", 10)};
        expected = assertions(pattern) - 1;
        fork
            play(pattern);
        join_none
        #(3 * BIT_NS - TCLK_PERIOD_NS);
        open_window(opening);
        wait_until_cycle(opening);
        wake_at_opening = WAKE;
        wait_until_cycle(opening + WINDOW_CYCLES + COUNT_BITS + 4);
        judge_frame(opening, expected, ok, summary);
        ok &= wake_at_opening && wake_rises == expected;
        report("dr11_wake_high_at_open", ok,
            $sformatf("%s, WAKE %0d at the opening, %0d later assertions", summary, wake_at_opening, wake_rises),
            "pass");

        // TESTEN falling mid-window clears the window
        open_window(opening);
        fork
            begin
                #(1777);
                play(repeat_text("10", 20));
            end
        join_none
        wait_until_cycle(opening + 500);
        set_testen(1'b0);
        watch_quiet(1100, quiet, quiet_summary);
        pattern = repeat_text("100", 7);
        run_window(pattern, 5003, opening);
        judge_frame(opening, assertions(pattern), ok, summary);
        report("dr11_testen_fall_window", ok && quiet,
            $sformatf("TESTEN low at cycle 500 after 20 ones, %s; next window %s", quiet_summary, summary), "pass");

        // TESTEN falling mid-shift clears the shift after four bits
        pattern = repeat_text("10", 48);
        open_window(opening);
        fork
            begin
                #(1211);
                play(pattern);
            end
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + 2);
        set_testen(1'b0);
        repeat (2) @(negedge TCLK);
        partial_samples = valid_samples;
        partial_bits = received;
        partial_ok = frames == 1 && partial_samples == 4 && partial_bits[3:0] == 4'(48 >> 4)
            && first_valid_cycle - opening == WINDOW_CYCLES;
        watch_quiet(1100, quiet, quiet_summary);
        pattern = repeat_text("1000", 5);
        run_window(pattern, 2999, opening);
        judge_frame(opening, assertions(pattern), ok, summary);
        report("dr11_testen_fall_shift", ok && quiet && partial_ok,
            $sformatf("TESTEN low after 4 bits of 48 (%0d bits %b seen), %s; next window %s",
                partial_samples, partial_bits[3:0], quiet_summary, summary), "pass");

        // TRST_N mid-window clears the window, and the logic then waits for TESTEN to fall
        open_window(opening);
        fork
            begin
                #(2503);
                play(repeat_text("100", 15));
            end
        join_none
        wait_until_cycle(opening + 600);
        #(37.0) TRST_N = 1'b0;
        #(45.0) TRST_N = 1'b1;
        watch_quiet(1100, quiet, quiet_summary);
        pattern = repeat_text("10", 9);
        run_window(pattern, 1409, opening);
        judge_frame(opening, assertions(pattern), ok, summary);
        report("dr11_trst_window", ok && quiet,
            $sformatf("TRST_N pulse of 45 ns at cycle 600 with TESTEN high, %s; next window %s",
                quiet_summary, summary), "pass");

        // Saturation at 255, WAKE driven directly at three TCLK cycles a period
        direct = 1'b1;
        fork
            begin
                #(733);
                repeat (360) begin
                    direct_wake = 1'b1;
                    #(1.5 * TCLK_PERIOD_NS);
                    direct_wake = 1'b0;
                    #(1.5 * TCLK_PERIOD_NS);
                end
            end
        join_none
        run_window("", 0, opening);
        judge_frame(opening, 255, ok, summary);
        ok &= wake_rises > 255;
        report("dr11_saturation", ok, $sformatf("%s, %0d WAKE assertions", summary, wake_rises), "pass");
        direct = 1'b0;

        // READY low when TESTEN rises holds the window until READY rises
        EN = 1'b0;
        set_testen(1'b0);
        repeat (2) @(posedge TCLK);
        clear_monitor();
        set_testen(1'b1);
        testen_cycle = cycle;
        repeat (100) @(posedge TCLK);
        #(23.0) EN = 1'b1;
        await_ready(opening);
        pattern = repeat_text("100", 9);
        fork
            begin
                #(2083);
                play(pattern);
            end
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + COUNT_BITS + 4);
        judge_frame(opening, assertions(pattern), ok, summary);
        ok &= wake_rises == assertions(pattern);
        report("ready_low_at_testen", ok,
            $sformatf("window opened %0d cycles after TESTEN, %s, %0d WAKE assertions",
                opening - testen_cycle, summary, wake_rises), "pass");

        // READY falling mid-window drops the window, and a new one opens once READY is back
        open_window(opening);
        fork
            begin
                #(1777);
                play(repeat_text("10", 20));
            end
        join_none
        wait_until_cycle(opening + 500);
        EN = 1'b0;
        unmark_window();
        clear_monitor();
        #(1000) EN = 1'b1;
        first_opening = opening;
        await_ready(opening);
        pattern = repeat_text("1000", 8);
        fork
            begin
                #(3389);
                play(pattern);
            end
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + COUNT_BITS + 4);
        judge_frame(opening, assertions(pattern), ok, summary);
        ok &= wake_rises == assertions(pattern);
        report("ready_fall_window", ok,
            $sformatf("EN low at cycle 500 after 20 ones, new window %0d cycles after the first, %s",
                opening - first_opening, summary), "pass");

        // READY falling mid-shift lets the shift finish, and no window opens until TESTEN falls
        pattern = repeat_text("10", 40);
        open_window(opening);
        fork
            begin
                #(1211);
                play(pattern);
            end
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + 3);
        EN = 1'b0;
        fork
            #(1000) EN = 1'b1;
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + COUNT_BITS + 4);
        judge_frame(opening, assertions(pattern), ok, summary);
        watch_quiet(1100, quiet, quiet_summary);
        report("ready_fall_shift", ok && quiet,
            $sformatf("EN low after 3 bits of 40, %s; with TESTEN still high, %s", summary, quiet_summary), "pass");

        // Ones while READY is low, and a burst across READY's rise, are not counted
        // The chain holds WAKE low until READY, and then raises it with the burst
        // still on, so WAKE is already high when the window opens.
        EN = 1'b0;
        set_testen(1'b0);
        repeat (2) @(posedge TCLK);
        clear_monitor();
        set_testen(1'b1);
        play("1010100");
        fork
            play("11111111");
        join_none
        #(1000) EN = 1'b1;
        await_ready(opening);
        wait_until_cycle(opening);
        wake_at_opening = WAKE;
        pattern = repeat_text("100", 6);
        fork
            begin
                #(5603);
                play(pattern);
            end
        join_none
        wait_until_cycle(opening + WINDOW_CYCLES + COUNT_BITS + 4);
        judge_frame(opening, assertions(pattern), ok, summary);
        ok &= wake_at_opening && wake_rises == assertions(pattern);
        report("burst_while_not_ready", ok,
            $sformatf("3 ones with READY low and 1 across its rise, %s, WAKE %0d at the opening, %0d later assertions",
                summary, wake_at_opening, wake_rises), "pass");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
