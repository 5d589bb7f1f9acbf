// Free-running conversions of the SAR logic around the converter model, one code printed a line.
`timescale 1ns/1ps

module model_run;

    localparam real PERIOD_NS = 200.0;  // 5 MHz

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       phi;
    logic [7:0] dac;
    logic [7:0] code;
    logic       valid;
    logic       decision;
    logic       comparator;
    real        temperature = 27.0;
    integer     conversions = 1;
    integer     count = 0;

    sar_logic logic_under_model (
        .clk(clk), .rst_n(rst_n), .test_mode(1'b0), .test_code(8'h00), .comparator(comparator),
        .phi(phi), .dac(dac), .code(code), .valid(valid), .decision(decision)
    );

    tustempsar_model analog (
        .temperature(temperature), .phi(phi), .dac(dac), .comparator(comparator)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        if (!$value$plusargs("temperature=%f", temperature)) begin
            $display("model_run: no +temperature given");
            $fatal(1);
        end
        void'($value$plusargs("conversions=%d", conversions));
        #(3 * PERIOD_NS) rst_n = 1'b1;
    end

    // CODES
    // valid is high through cycle 9, so the code is taken at the falling edge inside it.
    always @(negedge clk) begin
        if (valid) begin
            $display("model %0.3f code %0d", temperature, code);
            count = count + 1;
            if (count >= conversions)
                $finish;
        end
    end

endmodule
