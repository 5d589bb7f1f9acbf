// Real-number model of the converter's analog part: bipolar core, mirrors, DAC and comparator.
`timescale 1ns/1ps

module tustempsar_model (
    input  real        temperature,   // die temperature, C
    input  logic       phi,           // comparator latch phase, from sar_logic
    input  logic [7:0] dac,           // trial code, from sar_logic
    output logic       comparator     // decision, high when I_A wins
);

    localparam int  MAX_POINTS = 256;
    localparam real DECISION_DELAY_NS = 30.0;  // phi rise to SR latch output, slow corner
    localparam real DECISION_PERIOD_NS = 200.0;

    // PARAMETERS
    // Read from plusargs, so that one compiled bench serves every corner:
    // +model_table=FILE       lines of "temperature i_ptat i_off i_fs", currents in A at the comparator ports
    // +model_threshold=LSB    I_B - I_A at which the decision changes (0.5 plus the comparator's own offset)
    // +model_white=LSB        rms white noise per decision
    // +model_slow=LSB         rms of the noise below 1/(2*64 us), which a mean of 32 codes does not average
    // +model_slow_us=US       correlation time of the slow term
    // +model_seed=N
    string  table_file;
    real    threshold_lsb = 0.5;
    real    white_lsb = 0.0;
    real    slow_lsb = 0.0;
    real    slow_us = 64.0;
    integer seed = 1;

    localparam int TEMPERATURE = 0, PTAT = 1, OFFSET = 2, FULL_SCALE = 3;
    real sweep [MAX_POINTS][4];
    int  points = 0;

    real slow_term = 0.0;
    real slow_keep;

    // TABLE
    initial begin
        int  file;
        int  fields;
        real column [4];

        if (!$value$plusargs("model_table=%s", table_file)) begin
            $display("tustempsar_model: no +model_table given");
            $fatal(1);
        end
        void'($value$plusargs("model_threshold=%f", threshold_lsb));
        void'($value$plusargs("model_white=%f", white_lsb));
        void'($value$plusargs("model_slow=%f", slow_lsb));
        void'($value$plusargs("model_slow_us=%f", slow_us));
        void'($value$plusargs("model_seed=%d", seed));

        file = $fopen(table_file, "r");
        if (file == 0) begin
            $display("tustempsar_model: cannot open %s", table_file);
            $fatal(1);
        end
        while (!$feof(file) && points < MAX_POINTS) begin
            fields = $fscanf(file, "%f %f %f %f\n", column[0], column[1], column[2], column[3]);
            if (fields == 4) begin
                for (int field = 0; field < 4; field++)
                    sweep[points][field] = column[field];
                points = points + 1;
            end else if (fields > 0) begin
                $display("tustempsar_model: unreadable line %0d in %s", points + 1, table_file);
                $fatal(1);
            end
        end
        $fclose(file);
        if (points < 2) begin
            $display("tustempsar_model: %s holds %0d points, at least 2 are needed", table_file, points);
            $fatal(1);
        end

        slow_keep = $exp(-DECISION_PERIOD_NS / (1000.0 * slow_us));
        slow_term = slow_lsb * normal();
    end

    // GAUSSIAN DRAW
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // LINEAR INTERPOLATION IN TEMPERATURE
    function automatic real interpolate(input int quantity, input real at);
        int  low;
        real fraction;

        low = 0;
        while (low < points - 2 && at > sweep[low + 1][TEMPERATURE])
            low = low + 1;
        fraction = (at - sweep[low][TEMPERATURE]) / (sweep[low + 1][TEMPERATURE] - sweep[low][TEMPERATURE]);
        return sweep[low][quantity] + fraction * (sweep[low + 1][quantity] - sweep[low][quantity]);
    endfunction

    // TRANSFER
    // ideal = 256 (I_PTAT - I_OFF) / I_FS, and the comparator keeps a trial while I_B - I_A
    // stays below the threshold.
    function automatic real ideal_code(input real at);
        return 256.0 * (interpolate(PTAT, at) - interpolate(OFFSET, at)) / interpolate(FULL_SCALE, at);
    endfunction

    function automatic int expected_code(input real at);
        real level;

        level = ideal_code(at) + threshold_lsb;
        if (level < 0.0)
            return 0;
        if (level >= 255.0)
            return 255;
        return $rtoi(level);
    endfunction

    // DECISION
    initial comparator = 1'b0;

    always @(posedge phi) begin
        real difference;
        logic result;

        slow_term = slow_keep * slow_term + $sqrt(1.0 - slow_keep * slow_keep) * slow_lsb * normal();
        difference = ideal_code(temperature) - dac + threshold_lsb + white_lsb * normal() + slow_term;
        result = difference > 0.0;
        #(DECISION_DELAY_NS) comparator = result;
    end

endmodule
