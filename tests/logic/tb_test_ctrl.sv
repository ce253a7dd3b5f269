// Self-checking testbench of test_ctrl with a behavioural tank
`timescale 1ns / 1ps

module tb_test_ctrl;

    localparam real CLOCK_PERIOD  = 100.0;
    localparam int  LOAD_CLOCKS   = 3;
    localparam int  SETTLE_CLOCKS = 4;
    localparam int  STEP_CLOCKS   = 28;
    localparam int  SYNC_CLOCKS   = 2;
    localparam int  RESULT_BITS   = 6;
    localparam int  NO_ONSET      = 32;
    localparam int  MAX_CLOCKS    = 1000;
    localparam real SEARCH_LIMIT  = 93000.0;
    localparam int  MAX_MESSAGES  = 40;

    logic       clk  = 1'b0;
    logic       test = 1'b1;
    logic       pd = 1'b0;
    logic [4:0] qcode = 5'd0;
    logic       det = 1'b0;
    logic [4:0] qsel;
    logic       kick;
    logic       sdo;
    logic       done;

    int  failures = 0;
    int  reset_unknown_bits = 0;
    bit  count_unknowns = 1'b0;
    real longest_search = 0.0;
    real done_rise = 0.0;

    test_ctrl dut (
        .clk   (clk),
        .test  (test),
        .pd    (pd),
        .qcode (qcode),
        .det   (det),
        .qsel  (qsel),
        .kick  (kick),
        .sdo   (sdo),
        .done  (done)
    );

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Behavioural tank
    // DET rises a growth delay after a KICK at or above the onset code and
    // stays up until the code drops below onset or the tank is powered down.
    int onset       = NO_ONSET;
    int onset_delay = 20;
    int growth_left = 0;
    logic tank_up   = 1'b0;

    function automatic int growth_delay(input int code);
        if (code == onset)     return onset_delay;
        if (code == onset + 1) return 8;
        return 4;
    endfunction

    always @(posedge clk or negedge test or posedge pd) begin
        if (!test || pd || int'(qsel) < onset) begin
            tank_up     <= 1'b0;
            growth_left <= 0;
        end else if (kick && !tank_up) begin
            growth_left <= growth_delay(int'(qsel)) - 1;
        end else if (growth_left == 1) begin
            tank_up     <= 1'b1;
            growth_left <= 0;
        end else if (growth_left > 1) begin
            growth_left <= growth_left - 1;
        end
    end

    // Move the comparator edge off the clock edge so that the synchroniser
    // sees an asynchronous input.
    always @(tank_up) det <= #37 tank_up;

    always @(posedge done) done_rise = $realtime;

    // Unknown output bits
    function automatic int unknown_bits;
        return $countbits({qsel, kick, sdo, done}, 1'bx, 1'bz);
    endfunction

    always @(negedge clk)
        if (count_unknowns)
            reset_unknown_bits += unknown_bits();

    task automatic fail(input string message);
        failures++;
        if (failures <= MAX_MESSAGES) $display("FAIL at %.3f us: %s", $realtime / 1000.0, message);
    endtask

    // Expected result and DONE clock
    // DONE rises three clocks after DET when DET lands inside the watch. A
    // DET that comes too late keeps ringing into the next code, which then
    // ends the search at its first watch clock.
    task automatic predict(input int start, output logic [5:0] result, output int done_clock);
        int first;
        int delay;
        int late;

        first = (start > onset) ? start : onset;
        if (first > 31) begin
            result     = {1'b0, 5'd31};
            done_clock = step_start(start, 32);
            return;
        end

        delay = growth_delay(first);
        late  = SETTLE_CLOCKS + delay + SYNC_CLOCKS - STEP_CLOCKS;
        if (late < 0) begin
            result     = {1'b1, 5'(first)};
            done_clock = step_start(start, first) + SETTLE_CLOCKS + delay + SYNC_CLOCKS + 1;
        end else if (first == 31) begin
            result     = {1'b0, 5'd31};
            done_clock = step_start(start, 32);
        end else begin
            result     = {1'b1, 5'(first + 1)};
            done_clock = step_start(start, first + 1) + ((late > SETTLE_CLOCKS) ? late : SETTLE_CLOCKS) + 1;
        end
    endtask

    function automatic int step_start(input int start, input int code);
        return LOAD_CLOCKS + (code - start) * STEP_CLOCKS;
    endfunction

    task automatic end_test_mode;
        @(negedge clk);
        #23 test = 1'b0;
        #1;
        if (done !== 1'b0 || kick !== 1'b0 || sdo !== 1'b0 || qsel !== qcode)
            fail($sformatf("outputs not reset at once by TEST low (qsel %0d qcode %0d done %b)",
                           qsel, qcode, done));
        repeat (2) @(negedge clk);
    endtask

    // One search, checked clock by clock against the step schedule
    // With wake set the search starts when PD falls under a TEST that is
    // already high, rather than when TEST rises.
    task automatic run_search(input int start, input int onset_code, input int delay_at_onset,
                              input bit wake = 1'b0);
        logic [5:0] expected;
        logic [5:0] shifted;
        int         expected_done;
        int         done_clock;
        int         step;
        int         phase;
        real        rise_time;

        onset       = onset_code;
        onset_delay = delay_at_onset;
        qcode       = 5'(start);
        predict(start, expected, expected_done);
        done_clock  = -1;
        shifted     = 6'd0;

        @(negedge clk);
        #10 if (wake) pd = 1'b0;
            else      test = 1'b1;
        rise_time = $realtime;

        for (int clock = 1; clock <= MAX_CLOCKS; clock++) begin
            @(negedge clk);

            if (done_clock < 0 && done === 1'b1) done_clock = clock;

            if (done_clock < 0) begin
                if (done !== 1'b0 || sdo !== 1'b0)
                    fail("DONE or SDO up during the search");

                if (clock < LOAD_CLOCKS) begin
                    if (qsel !== qcode) fail("QSEL left QCODE before the start code was loaded");
                    if (kick !== 1'b0)  fail("KICK before the start code was loaded");
                end else begin
                    step  = (clock - LOAD_CLOCKS) / STEP_CLOCKS;
                    phase = (clock - LOAD_CLOCKS) % STEP_CLOCKS;
                    if (start + step > 31)
                        fail("search ran past code 31");
                    else if (qsel !== 5'(start + step))
                        fail($sformatf("QSEL %0d in step %0d from start %0d", qsel, step, start));
                    if (kick !== (phase == SETTLE_CLOCKS))
                        fail($sformatf("KICK %b at clock %0d of a step", kick, phase));
                end
            end else begin
                if (done !== 1'b1) fail("DONE fell before TEST");
                if (kick !== 1'b0) fail("KICK after DONE");
                if (qsel !== expected[4:0]) fail("QSEL does not hold the result code");

                if (clock - done_clock < RESULT_BITS)
                    shifted = {shifted[4:0], sdo};
                else if (sdo !== 1'b0)
                    fail("SDO not back at 0 after the result");

                if (clock - done_clock >= RESULT_BITS + 10) break;
            end
        end

        if (done_clock < 0) begin
            fail($sformatf("no DONE within %0d clocks (start %0d onset %0d)", MAX_CLOCKS, start, onset_code));
        end else begin
            if (done_clock != expected_done)
                fail($sformatf("DONE at clock %0d, expected %0d (start %0d onset %0d delay %0d)",
                               done_clock, expected_done, start, onset_code, delay_at_onset));
            if (shifted !== expected)
                fail($sformatf("result %b, expected %b (start %0d onset %0d delay %0d)",
                               shifted, expected, start, onset_code, delay_at_onset));
            if (start == 0 && onset_code == NO_ONSET) begin
                if (done_rise - rise_time > longest_search) longest_search = done_rise - rise_time;
                if (done_rise - rise_time > SEARCH_LIMIT)
                    fail($sformatf("search from code 0 took %.1f ns", done_rise - rise_time));
            end
        end

        end_test_mode();
    endtask

    // TEST dropped part way through a search
    task automatic abort_search(input int start, input int onset_code, input int clocks);
        onset       = onset_code;
        onset_delay = 20;
        qcode       = 5'(start);

        @(negedge clk);
        #10 test = 1'b1;
        repeat (clocks) @(negedge clk);
        qcode = 5'(start ^ 5'b10101);
        end_test_mode();
    endtask

    // PD raised part way through a search, then held
    task automatic power_down_search(input int start, input int onset_code, input int clocks);
        onset       = onset_code;
        onset_delay = 20;
        qcode       = 5'(start);

        @(negedge clk);
        #10 test = 1'b1;
        repeat (clocks) @(negedge clk);
        qcode = 5'(start ^ 5'b10101);
        #23 pd = 1'b1;
        #1;
        if (done !== 1'b0 || kick !== 1'b0 || sdo !== 1'b0 || qsel !== qcode)
            fail($sformatf("outputs not reset at once by PD (qsel %0d qcode %0d done %b)",
                           qsel, qcode, done));
        repeat (40) begin
            @(negedge clk);
            if (done !== 1'b0 || kick !== 1'b0 || sdo !== 1'b0 || qsel !== qcode)
                fail("search went on under PD");
        end
    endtask

    // Sleep with TEST low, then the next TEST
    task automatic sleep;
        @(negedge clk);
        #23 test = 1'b0;
        repeat (3) @(negedge clk);
        #17 pd = 1'b0;
        repeat (2) @(negedge clk);
    endtask

    // Unused state of the search
    task automatic unused_state;
        onset = NO_ONSET;
        qcode = 5'd7;

        @(negedge clk);
        #10 test = 1'b1;
        repeat (100) @(negedge clk);
        force dut.state = 2'b11;
        #1 release dut.state;

        @(negedge clk);
        if (dut.state !== 2'b00) fail("unused state did not return to IDLE");
        @(negedge clk);
        if (qsel !== qcode) fail("search did not restart from QCODE after the unused state");
        repeat (SETTLE_CLOCKS) @(negedge clk);
        if (kick !== 1'b1) fail("no KICK after the restart");
        end_test_mode();
    endtask

    initial begin
        // Reset with every input driven
        qcode = 5'b10110;
        #5 test = 1'b0;
        #5 count_unknowns = 1'b1;
        reset_unknown_bits += unknown_bits();
        repeat (3) @(negedge clk);
        if (qsel !== qcode) fail("QSEL does not follow QCODE with TEST low");
        qcode = 5'b01001;
        #1;
        if (qsel !== qcode) fail("QSEL does not follow a QCODE change with TEST low");

        // Full search with no onset
        run_search(0, NO_ONSET, 20);
        run_search(28, NO_ONSET, 20);

        // Every onset, from code 0 and from a few codes below
        for (int code = 0; code < 32; code++) begin
            run_search(0, code, 20);
            if (code >= 1) run_search(code - 1, code, 20);
            if (code >= 3) run_search(code - 3, code, 20);
        end

        // Growth at onset on either side of the end of the watch
        for (int code = 0; code < 32; code += 5) begin
            run_search(0, code, 21);
            run_search(0, code, 22);
            run_search(0, code, 26);
        end
        run_search(28, 31, 21);
        run_search(28, 31, 22);

        // Start above onset
        run_search(12, 9, 20);

        // TEST low in the middle of a search and of the result
        abort_search(0, NO_ONSET, 1);
        abort_search(0, NO_ONSET, 2);
        abort_search(4, NO_ONSET, 7);
        abort_search(4, NO_ONSET, 8);
        abort_search(9, NO_ONSET, 150);
        abort_search(0, NO_ONSET, 880);
        abort_search(6, 6, 29);
        abort_search(6, 6, 31);
        abort_search(6, 6, 33);
        run_search(3, 7, 20);

        // PD in the middle of a search and of the result, then the next TEST
        // or the release of PD under TEST starts a fresh search from QCODE
        power_down_search(0, NO_ONSET, 2);
        sleep();
        run_search(5, 9, 20);
        power_down_search(4, NO_ONSET, 150);
        sleep();
        run_search(0, 14, 20);
        power_down_search(6, 6, 31);
        sleep();
        run_search(2, 4, 22);
        power_down_search(6, 6, 33);
        run_search(10, 12, 20, 1'b1);
        power_down_search(0, 3, 880);
        run_search(0, 3, 21, 1'b1);

        unused_state();

        $display("longest search from code 0: %.2f us (limit %.0f us)",
                 longest_search / 1000.0, SEARCH_LIMIT / 1000.0);
        $display("failures = %0d", failures);
        $display("reset_unknown_bits = %0d", reset_unknown_bits);
        $finish(0);
    end

    // Simulated-time guard
    initial begin
        #(200_000_000);
        $fatal(1, "testbench did not finish");
    end

endmodule
