// Successive-approximation register and forced-code control of the temperature converter.
module sar_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic [7:0] test_code,
    input  logic       comparator,     // raw comparator decision, dvdd level
    output logic       phi,            // comparator latch phase, high in the second half-cycle
    output logic [7:0] dac,
    output logic [7:0] code,
    output logic       valid,
    output logic       decision
);

    logic [3:0] cycle;
    logic [7:0] trial;
    logic       mode;              // test_mode, taken on the clock
    logic       mode_prev;
    logic       restart;
    logic       kept;

    assign phi  = ~clk;
    assign dac  = trial;
    assign kept = comparator;
    assign restart = mode != mode_prev;

    // CYCLE COUNT
    // A change of mode restarts the sequence, so a conversion cut short never reaches cycle 9.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle     <= 4'd0;
            mode      <= 1'b0;
            mode_prev <= 1'b0;
        end else begin
            mode      <= test_mode;
            mode_prev <= mode;
            if (restart || cycle == 4'd9)
                cycle <= 4'd0;
            else
                cycle <= cycle + 4'd1;
        end
    end

    // TRIAL CODE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial <= 8'h80;
        end else if (mode) begin
            trial <= test_code;
        end else if (restart || cycle >= 4'd8 || cycle == 4'd0) begin
            trial <= 8'h80;
        end else begin
            // cycle n decides bit 8-n and sets bit 7-n on trial
            case (cycle)
                4'd1: trial <= {kept, 1'b1, 6'b0};
                4'd2: trial <= {trial[7], kept, 1'b1, 5'b0};
                4'd3: trial <= {trial[7:6], kept, 1'b1, 4'b0};
                4'd4: trial <= {trial[7:5], kept, 1'b1, 3'b0};
                4'd5: trial <= {trial[7:4], kept, 1'b1, 2'b0};
                4'd6: trial <= {trial[7:3], kept, 1'b1, 1'b0};
                4'd7: trial <= {trial[7:2], kept, 1'b1};
                default: trial <= trial;
            endcase
        end
    end

    // RESULT
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code     <= 8'h00;
            valid    <= 1'b0;
            decision <= 1'b0;
        end else begin
            decision <= comparator;
            valid    <= 1'b0;
            if (!mode && !restart && cycle == 4'd8) begin
                code  <= {trial[7:1], kept};
                valid <= 1'b1;
            end
        end
    end

endmodule
