// Self-checking testbench of the SAR logic around the real-number model of the analog part.
`timescale 1ns/1ps

module logic_bench;

    localparam real PERIOD_NS = 200.0;        // 5 MHz
    localparam real COLDEST = -40.0;          // span of the sweep, C
    localparam real HOTTEST = 125.0;
    localparam real BOUNDARY_STEP = 0.005;    // K either side of a code boundary, about 0.01 LSB
    localparam real WATCHDOG_NS = 10.0e6;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       test_mode = 1'b0;
    logic [7:0] test_code = 8'h00;
    logic       comparator;
    logic       phi;
    logic [7:0] dac;
    logic [7:0] code;
    logic       valid;
    logic       decision;
    real        temperature = 27.0;

    int failures = 0;
    int unknown_outputs = 0;

    sar_logic dut (.*);

    tustempsar_model analog (
        .temperature(temperature), .phi(phi), .dac(dac), .comparator(comparator)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // TEST CODE WIGGLE
    // In normal mode test_code must not reach the conversion, so it changes on every cycle there.
    logic   wiggle = 1'b0;
    integer wiggle_seed = 7;

    always @(negedge clk)
        if (wiggle)
            test_code = $random(wiggle_seed);

    // REFERENCE SEQUENCE
    // test_mode is taken on the rising edge and the restart follows on the next edge, so the cycle after
    // the edge that takes a change is the last one of the old sequence.
    logic       taken_mode;          // test_mode at the last edge
    logic       change_due;          // restart on the next edge
    int         expected_cycle;
    logic       normal_run;          // this conversion ran in normal mode from cycle 0
    logic       forced;              // the DAC holds test_code
    logic [7:0] forced_code;
    logic       expected_valid;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            taken_mode = 1'b0;
            change_due = 1'b0;
            expected_cycle = 0;
            normal_run = 1'b1;
            forced = 1'b0;
        end else begin
            forced = taken_mode;
            forced_code = test_code;
            if (change_due || expected_cycle == 9)
                expected_cycle = 0;
            else
                expected_cycle = expected_cycle + 1;
            change_due = test_mode !== taken_mode;
            taken_mode = test_mode;
            if (expected_cycle == 0)
                normal_run = !taken_mode;
            else if (expected_cycle <= 8)
                normal_run = normal_run && !taken_mode;
        end
        expected_valid = expected_cycle == 9 && normal_run;
    end

    // DECISIONS OF THE MODEL
    // The model decides on the rising phi with the DAC word and temperature of that moment, and the
    // decision register takes the result on the next rising clock edge.
    logic judged = 1'b0;
    real  conversion_temperature;
    logic steady = 1'b0;                 // temperature held through cycles 1 to 8

    always @(negedge clk) begin
        judged = analog.ideal_code(temperature) - dac + analog.threshold_lsb > 0.0;
        if (expected_cycle == 1) begin
            conversion_temperature = temperature;
            steady = 1'b1;
        end else if (expected_cycle >= 2 && expected_cycle <= 8 && temperature != conversion_temperature) begin
            steady = 1'b0;
        end
    end

    // CHECKS ON EVERY RISING EDGE
    logic [7:0] trail [0:9];             // DAC word of each cycle
    logic [7:0] decided;                 // decision output in cycles 2 to 9
    logic [7:0] code_at_edge = 8'h00;
    logic       valid_at_edge = 1'b0;
    logic       reset_seen = 1'b0;
    int         valid_count = 0;
    int         codes_checked = 0;
    real        checked_temperature;
    logic [255:0] codes_seen = '0;

    always @(negedge rst_n)
        reset_seen = 1'b1;

    always @(posedge clk) begin
        #1;
        if (rst_n !== 1'b1) begin
            if (dac !== 8'h80 || code !== 8'h00 || valid !== 1'b0 || decision !== 1'b0)
                fail($sformatf("in reset: dac %h code %h valid %b decision %b, expected 80 00 0 0",
                               dac, code, valid, decision));
        end else begin
            check_edge();
        end
        reset_seen = rst_n !== 1'b1;
        code_at_edge = code;
        valid_at_edge = valid;
    end

    task automatic check_edge();
        int    expected;
        string mode_name;

        // valid
        mode_name = forced || taken_mode ? "forced-code" : "normal";
        if (valid !== expected_valid)
            fail($sformatf("valid %b in cycle %0d of the %s sequence, expected %b", valid, expected_cycle,
                           mode_name, expected_valid));
        if (valid === 1'b1)
            valid_count = valid_count + 1;

        // code only moves where valid rises
        if (!reset_seen && code !== code_at_edge && !(valid === 1'b1 && valid_at_edge !== 1'b1))
            fail($sformatf("code moved from %0d to %0d without a rising valid", code_at_edge, code));

        // trial word
        trail[expected_cycle] = dac;
        if (forced) begin
            if (dac !== forced_code)
                fail($sformatf("forced-code mode: dac %h, expected test_code %h", dac, forced_code));
        end else if (expected_cycle == 0 || expected_cycle == 1 || expected_cycle == 9) begin
            if (dac !== 8'h80)
                fail($sformatf("dac %h in cycle %0d, expected 80", dac, expected_cycle));
        end

        // decision register
        if (decision !== judged)
            fail($sformatf("decision %b in cycle %0d, the model decided %b on the last rising phi",
                           decision, expected_cycle, judged));
        if (expected_cycle >= 2)
            decided[9 - expected_cycle] = decision;

        // result of a whole conversion
        if (expected_valid && valid === 1'b1) begin
            if (code !== decided)
                fail($sformatf("code %b differs from the decisions %b of cycles 2 to 9", code, decided));
            for (int cycle = 2; cycle <= 8; cycle++)
                if (trail[cycle] !== ((code >> (9 - cycle)) << (9 - cycle) | 8'd1 << (8 - cycle)))
                    fail($sformatf("dac %b in cycle %0d does not lead to code %b", trail[cycle], cycle, code));
            if (steady) begin
                expected = analog.expected_code(conversion_temperature);
                if (code !== expected[7:0])
                    fail($sformatf("code %0d at %0.3f C (ideal %0.3f), expected %0d", code,
                                   conversion_temperature, analog.ideal_code(conversion_temperature), expected));
                codes_checked = codes_checked + 1;
                checked_temperature = conversion_temperature;
                codes_seen[code] = 1'b1;
            end
        end
    endtask

    // CHECKS HALFWAY THROUGH THE CYCLE
    always @(negedge clk) begin
        #1;
        if (rst_n === 1'b1 && !reset_seen && valid_at_edge === 1'b1 && (valid !== 1'b1 || code !== code_at_edge))
            fail($sformatf("valid %b code %0d halfway through cycle 9, were 1 and %0d at its edge",
                           valid, code, code_at_edge));
    end

    // PHASE
    always @(clk) begin
        #1;
        if (phi !== ~clk)
            fail($sformatf("phi %b with clk %b", phi, clk));
    end

    // UNKNOWN OUTPUTS
    always @(clk) begin
        #1;
        if ($isunknown(phi))      unknown_sample("phi", {7'b0, phi});
        if ($isunknown(dac))      unknown_sample("dac", dac);
        if ($isunknown(code))     unknown_sample("code", code);
        if ($isunknown(valid))    unknown_sample("valid", {7'b0, valid});
        if ($isunknown(decision)) unknown_sample("decision", {7'b0, decision});
    end

    task automatic unknown_sample(input string name, input logic [7:0] value);
        unknown_outputs = unknown_outputs + 1;
        $display("UNKNOWN at %0.1f ns: %s %b", $realtime, name, value);
    endtask

    // STEPS
    // Directed steps look 2 ns after the rising edge, after the checks above.
    task automatic step();
        @(posedge clk);
        #2;
    endtask

    task automatic edges_to_valid(input int limit, output int edges);
        edges = 0;
        for (int count = 1; count <= limit && edges == 0; count++) begin
            step();
            if (valid === 1'b1)
                edges = count;
        end
    endtask

    task automatic to_cycle(input int wanted);
        for (int count = 0; count < 12 && expected_cycle != wanted; count++)
            step();
        if (expected_cycle != wanted)
            fail($sformatf("the sequence never reached cycle %0d", wanted));
    endtask

    // Temperature at which ideal_code plus the threshold reaches a whole code
    function automatic real boundary(input int level);
        real low = COLDEST;
        real high = HOTTEST;
        real middle;

        repeat (48) begin
            middle = 0.5 * (low + high);
            if (analog.ideal_code(middle) + analog.threshold_lsb >= level)
                high = middle;
            else
                low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    // Set the temperature and wait, at most two conversions, for a whole conversion at it
    task automatic convert_at(input real at);
        int checked_before;

        temperature = at;
        checked_before = codes_checked;
        for (int count = 0; count < 21 && !(codes_checked > checked_before && checked_temperature == at); count++)
            step();
        if (!(codes_checked > checked_before && checked_temperature == at))
            fail($sformatf("no whole conversion at %0.3f C within 21 cycles", at));
    endtask

    // Called just after test_mode returns low: the edge after next starts cycle 0, and valid follows a
    // whole conversion on the eleventh edge.
    task automatic check_restart(input string what);
        int edges;
        int expected;

        step();
        step();
        if (expected_cycle != 0)
            fail($sformatf("%s: the reference is in cycle %0d, not 0", what, expected_cycle));
        if (dac !== 8'h80)
            fail($sformatf("%s: dac %h at cycle 0, expected 80", what, dac));
        if (valid !== 1'b0)
            fail($sformatf("%s: valid at cycle 0", what));
        edges_to_valid(20, edges);
        if (edges != 9)
            fail($sformatf("%s: first valid %0d edges after cycle 0, expected 9", what, edges));
        expected = analog.expected_code(temperature);
        if (edges != 0 && code !== expected[7:0])
            fail($sformatf("%s: first valid carries code %0d, expected %0d", what, code, expected));
    endtask

    // Forced-code steps around the threshold: the decision is 1 below it and 0 above, one edge after the
    // DAC takes the code.
    task automatic forced_codes_at(input real at);
        real   level;
        int    base;
        int    offsets [5];
        logic  expected;
        logic  previous;
        string shown;

        offsets = '{-2, 1, -1, 2, 0};
        temperature = at;
        level = analog.ideal_code(at) + analog.threshold_lsb;
        base = $rtoi($floor(level));
        shown = "";

        @(negedge clk);
        test_code = base + offsets[0];
        test_mode = 1'b1;
        step();
        step();
        if (dac !== test_code)
            fail($sformatf("forced code at %0.3f C: dac %h, expected %h", at, dac, test_code));
        previous = 1'bx;
        for (int index = 0; index < 5; index++) begin
            if (index > 0) begin
                @(negedge clk);
                test_code = base + offsets[index];
                step();
                if (dac !== test_code)
                    fail($sformatf("forced code at %0.3f C: dac %h, expected %h", at, dac, test_code));
                if (decision !== previous)
                    fail($sformatf("forced code %0d at %0.3f C: decision %b one edge after the DAC step, expected %b still",
                                   test_code, at, decision, previous));
            end
            step();
            expected = test_code < level;
            if (decision !== expected)
                fail($sformatf("forced code %0d at %0.3f C (threshold at %0.3f): decision %b, expected %b",
                               test_code, at, level, decision, expected));
            shown = {shown, $sformatf(" %0d:%b", test_code, decision)};
            previous = expected;
        end
        $display("forced codes at %0.3f C, threshold at code %0.3f:%s", at, level, shown);

        @(negedge clk);
        test_mode = 1'b0;
        check_restart($sformatf("leaving forced-code mode at %0.3f C", at));
    endtask

    // STIMULUS
    int   edges;
    int   valids_before;
    int   expected;
    real  other;
    real  edge_temperature;

    initial begin
        // rst_n falls from X after time 0, so that the asynchronous reset is an edge the flops can't miss
        test_code = 8'hA5;
        #5 rst_n = 1'b0;
        if (analog.white_lsb != 0.0 || analog.slow_lsb != 0.0)
            fail("the model's noise is on; this bench needs +model_white=0 and +model_slow=0");
        if (analog.ideal_code(COLDEST) + analog.threshold_lsb >= 1.0 ||
            analog.ideal_code(HOTTEST) + analog.threshold_lsb < 255.0)
            fail($sformatf("the model's table does not span codes 0 to 255 from %0.0f to %0.0f C", COLDEST, HOTTEST));

        // RESET AT POWER-UP
        repeat (5) @(posedge clk);
        #60 rst_n = 1'b1;
        edges_to_valid(20, edges);
        if (edges != 9)
            fail($sformatf("first valid after reset %0d edges after release, expected 9", edges));

        // CODES ACROSS THE RANGE
        wiggle = 1'b1;
        convert_at(-20.0);
        convert_at(27.0);
        convert_at(80.0);
        for (int step_count = 0; COLDEST + 5.0 * step_count <= HOTTEST; step_count++)
            convert_at(COLDEST + 5.0 * step_count);
        for (int level = 1; level <= 255; level++) begin
            edge_temperature = boundary(level);
            if (analog.expected_code(edge_temperature - BOUNDARY_STEP) != level - 1 ||
                analog.expected_code(edge_temperature + BOUNDARY_STEP) != level)
                fail($sformatf("no boundary of code %0d found near %0.4f C", level, edge_temperature));
            convert_at(edge_temperature - BOUNDARY_STEP);
            convert_at(edge_temperature + BOUNDARY_STEP);
        end
        if (~codes_seen != '0)
            fail("not every code from 0 to 255 came out of the sweep");
        $display("codes: %0d conversions checked from %0.1f to %0.1f C", codes_checked, COLDEST, HOTTEST);

        // REPEATED CODES
        convert_at(27.0);
        valids_before = valid_count;
        repeat (100) step();
        if (valid_count - valids_before != 10)
            fail($sformatf("%0d valid pulses in 100 cycles at one temperature, expected 10",
                           valid_count - valids_before));
        wiggle = 1'b0;

        // FORCED CODES
        forced_codes_at(-20.0);
        forced_codes_at(27.0);
        forced_codes_at(80.0);
        forced_codes_at(boundary(64) - BOUNDARY_STEP);
        forced_codes_at(boundary(64) + BOUNDARY_STEP);
        forced_codes_at(boundary(191) + BOUNDARY_STEP);

        // MODE CHANGE IN EVERY CYCLE
        // Enter forced-code mode in cycle q of a conversion, then leave it in cycle q of the forced
        // sequence, so every cycle sees both changes. The temperature moves on leaving, so a held code
        // can't pass for the first one after the restart.
        for (int q = 0; q <= 9; q++) begin
            other = q % 2 ? 80.0 : -20.0;
            convert_at(q % 2 ? -20.0 : 80.0);
            to_cycle(q);
            @(negedge clk);
            test_mode = 1'b1;
            test_code = 8'h10 + 8'(q * 23);
            step();
            expected = analog.expected_code(temperature);
            if (q == 8 && (valid !== 1'b1 || code !== expected[7:0]))
                fail($sformatf("entering forced-code mode in cycle 8: valid %b code %0d, expected 1 and %0d",
                               valid, code, expected));
            if (q != 8 && valid !== 1'b0)
                fail($sformatf("entering forced-code mode in cycle %0d: valid in the next cycle", q));
            valids_before = valid_count;
            step();
            if (dac !== test_code)
                fail($sformatf("entering forced-code mode in cycle %0d: dac %h, expected %h", q, dac, test_code));
            repeat (12) step();
            to_cycle(q);
            temperature = other;
            @(negedge clk);
            test_mode = 1'b0;
            check_restart($sformatf("leaving forced-code mode in its cycle %0d", q));
            if (valid_count - valids_before != 1)
                fail($sformatf("mode change in cycle %0d: %0d valid pulses between the changes and the first whole conversion",
                               q, valid_count - valids_before));
        end

        // SHORT PULSES
        // A one-cycle pulse of test_mode restarts twice, and the conversion after the second restart is
        // the first with a code.
        for (int q = 0; q <= 9; q++) begin
            convert_at(q % 2 ? 27.0 : 60.0);
            to_cycle(q);
            temperature = q % 2 ? 60.0 : 27.0;
            @(negedge clk);
            test_code = 8'hC3;
            test_mode = 1'b1;
            @(negedge clk);
            test_mode = 1'b0;
            check_restart($sformatf("one-cycle test_mode pulse in cycle %0d", q));
        end

        // Narrow pulse across one rising edge
        convert_at(10.0);
        @(posedge clk);
        temperature = 45.0;
        #(PERIOD_NS - 30.0) test_mode = 1'b1;
        #60.0 test_mode = 1'b0;
        #(PERIOD_NS / 2 - 40.0);
        check_restart("60 ns test_mode pulse across a rising edge");

        // One-cycle drop of test_mode in forced-code mode never gives a code
        @(negedge clk);
        test_code = 8'h3C;
        test_mode = 1'b1;
        repeat (12) step();
        valids_before = valid_count;
        @(negedge clk);
        test_mode = 1'b0;
        @(negedge clk);
        test_mode = 1'b1;
        repeat (25) step();
        if (valid_count != valids_before)
            fail("a one-cycle drop of test_mode in forced-code mode gave a valid");
        if (dac !== 8'h3C)
            fail($sformatf("dac %h after a one-cycle drop of test_mode, expected 3c", dac));
        temperature = -10.0;
        @(negedge clk);
        test_mode = 1'b0;
        check_restart("leaving forced-code mode after a one-cycle drop");

        // RESET MID-CONVERSION
        convert_at(70.0);
        to_cycle(5);
        temperature = 0.0;
        #37 rst_n = 1'b0;
        #1;
        if (dac !== 8'h80 || code !== 8'h00 || valid !== 1'b0 || decision !== 1'b0)
            fail($sformatf("reset in cycle 5 not taken at once: dac %h code %h valid %b decision %b",
                           dac, code, valid, decision));
        repeat (2) @(posedge clk);
        #60 rst_n = 1'b1;
        edges_to_valid(20, edges);
        expected = analog.expected_code(temperature);
        if (edges != 9 || code !== expected[7:0])
            fail($sformatf("after a reset in cycle 5: valid %0d edges after release with code %0d, expected 9 and %0d",
                           edges, code, expected));

        // Reset while valid is high
        convert_at(90.0);
        #48 rst_n = 1'b0;
        #1;
        if (valid !== 1'b0 || code !== 8'h00)
            fail($sformatf("reset in cycle 9 not taken at once: valid %b code %h", valid, code));
        @(posedge clk);
        #60 rst_n = 1'b1;
        edges_to_valid(20, edges);
        if (edges != 9)
            fail($sformatf("after a reset in cycle 9: valid %0d edges after release, expected 9", edges));

        // Reset in forced-code mode, test_mode held high
        @(negedge clk);
        test_code = 8'h77;
        test_mode = 1'b1;
        repeat (5) step();
        #20 rst_n = 1'b0;
        #1;
        if (dac !== 8'h80)
            fail($sformatf("reset in forced-code mode: dac %h, expected 80", dac));
        repeat (3) @(posedge clk);
        #60 rst_n = 1'b1;
        valids_before = valid_count;
        step();
        step();
        if (dac !== 8'h77)
            fail($sformatf("forced-code mode after reset: dac %h on the second edge, expected 77", dac));
        repeat (25) step();
        if (valid_count != valids_before)
            fail("a valid in forced-code mode after reset");
        temperature = 35.0;
        @(negedge clk);
        test_mode = 1'b0;
        check_restart("leaving forced-code mode held through reset");

        $display("valid pulses: %0d", valid_count);
        finish();
    end

    task automatic finish();
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    endtask

    initial begin
        #(WATCHDOG_NS);
        fail("watchdog: the stimulus did not finish");
        finish();
    end

endmodule
