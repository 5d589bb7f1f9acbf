* Top level, flat on purpose: ngspice's .probe reaches only top-level instances, and the benches read
* the comparator's input currents at its ports. Pins: avdd dvdd vss clk rst_n test_mode test_code_7..0
* code_7..0 valid decision.

* ANALOG
xcore avdd vss ina ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 inb bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator

* LEVEL SHIFTERS
xshift7 avdd dvdd vss trial_7 d7 db7 level_shifter
xshift6 avdd dvdd vss trial_6 d6 db6 level_shifter
xshift5 avdd dvdd vss trial_5 d5 db5 level_shifter
xshift4 avdd dvdd vss trial_4 d4 db4 level_shifter
xshift3 avdd dvdd vss trial_3 d3 db3 level_shifter
xshift2 avdd dvdd vss trial_2 d2 db2 level_shifter
xshift1 avdd dvdd vss trial_1 d1 db1 level_shifter
xshift0 avdd dvdd vss trial_0 d0 db0 level_shifter
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter

* LOGIC
.include sar_logic_cosim.spice
xlogic dvdd vss clk rst_n test_mode test_code_7 test_code_6 test_code_5 test_code_4 test_code_3 test_code_2 test_code_1 test_code_0 comparison phi_logic trial_7 trial_6 trial_5 trial_4 trial_3 trial_2 trial_1 trial_0 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid decision sar_logic
