// Self-checking bench of the SAR sequence against an ideal comparator.
`timescale 1ns/1ps
module sar_logic_tb;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic [7:0] test_code = 8'h00;
    logic       comparator;
    logic       phi, valid, decision;
    logic [7:0] dac, code;
    real        input_lsb = 0.0;   // ideal input, in LSB
    integer     failures = 0;
    integer     valids = 0;

    sar_logic dut (.*);

    always #100 clk = ~clk;

    // ideal comparator with the half-LSB threshold
    assign comparator = (input_lsb + 0.5 > dac);

    task automatic convert_and_check(input real value);
        integer expected;
        input_lsb = value;
        expected = (value + 0.5 >= 255.0) ? 255 : (value < 0.0 ? 0 : $floor(value + 0.5));
        @(posedge valid);
        @(posedge valid);
        #1;
        if (code !== expected[7:0]) begin
            $display("FAIL input %f: code %0d, expected %0d", value, code, expected);
            failures = failures + 1;
        end
    endtask

    always @(posedge clk) if (valid) valids = valids + 1;

    initial begin
        #450 rst_n = 1'b1;

        // normal conversions
        convert_and_check(0.2);
        convert_and_check(27.6);
        convert_and_check(122.4);
        convert_and_check(127.7);
        convert_and_check(128.2);
        convert_and_check(200.0);
        convert_and_check(254.9);

        // valid on every conversion, repeated codes too
        valids = 0;
        repeat (100) @(posedge clk);
        if (valids != 10) begin
            $display("FAIL %0d valid pulses in 100 cycles, expected 10", valids);
            failures = failures + 1;
        end

        // forced code: the DAC holds test_code, no valid
        test_code = 8'h5A;
        @(negedge clk) test_mode = 1'b1;
        repeat (2) @(posedge clk);
        valids = 0;
        repeat (2) @(posedge clk);
        #1;
        if (dac !== 8'h5A) begin
            $display("FAIL forced code: dac %h", dac);
            failures = failures + 1;
        end
        input_lsb = 100.0;
        @(posedge clk); #1;
        if (decision !== 1'b1) begin
            $display("FAIL forced code: decision %b for input above the code", decision);
            failures = failures + 1;
        end
        input_lsb = 80.0;
        @(posedge clk); #1;
        if (decision !== 1'b0) begin
            $display("FAIL forced code: decision %b for input below the code", decision);
            failures = failures + 1;
        end
        repeat (30) @(posedge clk);
        if (valids != 0) begin
            $display("FAIL %0d valid pulses in forced-code mode", valids);
            failures = failures + 1;
        end

        // leaving forced code mid-sequence: the next valid follows a whole conversion
        input_lsb = 64.1;
        repeat (3) @(posedge clk);
        @(negedge clk) test_mode = 1'b0;
        @(posedge valid); #1;
        if (code !== 8'd64) begin
            $display("FAIL after forced code: code %0d, expected 64", code);
            failures = failures + 1;
        end

        // a mode change inside a conversion restarts it
        @(negedge clk); repeat (4) @(negedge clk);
        test_mode = 1'b1;
        @(negedge clk) test_mode = 1'b0;
        valids = 0;
        repeat (10) @(posedge clk);
        if (valids != 0) begin
            $display("FAIL %0d valid pulses within 10 cycles of a mode change", valids);
            failures = failures + 1;
        end
        repeat (2) @(posedge clk);
        if (valids != 1) begin
            $display("FAIL %0d valid pulses 12 cycles after a mode change, expected 1", valids);
            failures = failures + 1;
        end

        $display("sar_logic_tb failures = %0d", failures);
        $finish;
    end
endmodule
