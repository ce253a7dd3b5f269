// Reset release of the routed test_ctrl netlist across a clock edge
`timescale 1ns / 1ps

module tb_gate_release;

    localparam real CLOCK_PERIOD  = 100.0;
    localparam int  OFFSETS       = 20;
    localparam real FIRST_OFFSET  = -1.0;
    localparam real OFFSET_STEP   = 0.1;
    localparam int  GROWTH_CLOCKS = 20;
    localparam int  STEP_CLOCKS   = 28;
    localparam int  RESULT_BITS   = 6;
    localparam int  MAX_CLOCKS    = 1000;

    // DONE is first seen this many clocks after the release edge when the
    // search starts at the onset code (load 3, settle 4, growth, DET sync 2,
    // then one clock to register the result).
    localparam int  DONE_CLOCKS   = 3 + 4 + GROWTH_CLOCKS + 2 + 1;

    logic       clk   = 1'b0;
    logic       test  = 1'b0;
    logic       pd    = 1'b0;
    logic [4:0] qcode = 5'd0;
    logic       det   = 1'b0;
    wire  [4:0] qsel;
    wire        kick;
    wire        sdo;
    wire        done;

    int release_failures = 0;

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
    // DET rises GROWTH_CLOCKS after a KICK at or above the onset code and
    // falls when TEST drops or the code goes below onset.
    int   onset       = 32;
    int   growth_left = 0;
    logic tank_up     = 1'b0;

    always @(posedge clk or negedge test) begin
        if (!test || (^qsel) === 1'bx || int'(qsel) < onset) begin
            tank_up     <= 1'b0;
            growth_left <= 0;
        end else if (kick === 1'b1 && !tank_up) begin
            growth_left <= GROWTH_CLOCKS - 1;
        end else if (growth_left == 1) begin
            tank_up     <= 1'b1;
            growth_left <= 0;
        end else if (growth_left > 1) begin
            growth_left <= growth_left - 1;
        end
    end

    // Keep the comparator edge off the clock edge.
    always @(tank_up) det <= #37 tank_up;

    // One release and search
    // TEST rises at the given offset from a rising CLK edge, which is clock 0
    // of the count. The first reset flop takes the release at that edge or at
    // the next, so DONE may come one clock late. The cell models have no
    // delays, so the deciding edge is the one at the CLK port.
    task automatic release_and_search(input real offset, input int start, input int onset_code);
        logic [5:0] expected;
        logic [5:0] shifted;
        int         expected_done;
        int         done_clock;
        int         errors;
        string      note;

        onset         = onset_code;
        qcode         = 5'(start);
        expected      = {1'b1, 5'(onset_code)};
        expected_done = DONE_CLOCKS + (onset_code - start) * STEP_CLOCKS;
        done_clock    = -1;
        shifted       = 6'd0;
        errors        = 0;
        note          = "";

        @(posedge clk);
        #(CLOCK_PERIOD + offset) test = 1'b1;

        for (int clock = 1; clock <= MAX_CLOCKS; clock++) begin
            @(negedge clk);

            if ((^{qsel, kick, sdo, done}) === 1'bx) begin
                errors++;
                note = $sformatf("unknown output at clock %0d", clock);
                break;
            end

            if (done_clock < 0 && done) done_clock = clock;

            if (done_clock < 0) begin
                if (sdo) begin
                    errors++;
                    note = $sformatf("SDO up before DONE at clock %0d", clock);
                end
            end else begin
                if (!done) begin
                    errors++;
                    note = "DONE fell before TEST";
                end
                if (qsel !== expected[4:0]) begin
                    errors++;
                    note = $sformatf("QSEL %0d after DONE", qsel);
                end

                if (clock - done_clock < RESULT_BITS)
                    shifted = {shifted[4:0], sdo};
                else if (sdo) begin
                    errors++;
                    note = "SDO not back at 0 after the result";
                end

                if (clock - done_clock >= RESULT_BITS + 4) break;
            end
        end

        if (done_clock < 0 && errors == 0) begin
            errors++;
            note = $sformatf("no DONE within %0d clocks", MAX_CLOCKS);
        end else if (errors == 0) begin
            if (done_clock != expected_done && done_clock != expected_done + 1) begin
                errors++;
                note = $sformatf("DONE at clock %0d, expected %0d or %0d", done_clock,
                                 expected_done, expected_done + 1);
            end
            if (shifted !== expected) begin
                errors++;
                note = $sformatf("result %b, expected %b", shifted, expected);
            end
        end

        // Back to reset
        @(negedge clk);
        #23 test = 1'b0;
        #1;
        if (done !== 1'b0 || kick !== 1'b0 || sdo !== 1'b0 || qsel !== qcode) begin
            errors++;
            note = "outputs not reset at once by TEST low";
        end
        repeat (3) @(negedge clk);

        if (errors > 0) release_failures++;
        if (errors == 0) note = "pass";
        else note = $sformatf("FAIL %s", note);
        $display("offset %+.2f ns, start %0d, onset %0d: release taken at edge %s, DONE at clock %0d, result %b, %s",
                 offset, start, onset_code,
                 (done_clock == expected_done) ? "0" : (done_clock == expected_done + 1) ? "1" : "?",
                 done_clock, shifted, note);
    endtask

    initial begin
        // Reset with every input driven
        repeat (3) @(negedge clk);

        // Starts and onsets vary with the offset so that every code bit is
        // shifted out as 0 and as 1 across the runs.
        for (int index = 0; index < OFFSETS; index++)
            release_and_search(FIRST_OFFSET + OFFSET_STEP * index, index, index + 1 + index % 3 * 4);

        $display("release_failures = %0d", release_failures);
        $display("release_offsets = %0d", OFFSETS);
        $finish(0);
    end

    // Simulated-time guard
    initial begin
        #(20_000_000);
        $fatal(1, "testbench did not finish");
    end

endmodule
