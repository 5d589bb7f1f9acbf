// Vector wrapper that lets ngspice's d_cosim run the synthesised sar_logic netlist in Icarus.
`timescale 1ns/1ps
module sar_logic_cosim (
    input  wire [11:0] pins_in,    // clk rst_n test_mode test_code[7:0] comparator
    output wire [18:0] pins_out    // phi dac[7:0] code[7:0] valid decision
);

    sar_logic gates (
        .clk(pins_in[11]),
        .rst_n(pins_in[10]),
        .test_mode(pins_in[9]),
        .test_code(pins_in[8:1]),
        .comparator(pins_in[0]),
        .phi(pins_out[18]),
        .dac(pins_out[17:10]),
        .code(pins_out[9:2]),
        .valid(pins_out[1]),
        .decision(pins_out[0])
    );

endmodule
