.subckt sar_logic dvdd vss clk rst_n test_mode test_code_7 test_code_6 test_code_5 test_code_4 test_code_3
+ test_code_2 test_code_1 test_code_0 comparator phi dac_7 dac_6 dac_5 dac_4 dac_3 dac_2 dac_1 dac_0 code_7
+ code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid decision

* PIN LOADS
* Gate capacitance that each input sees in the synthesised netlist, summed from the typical Liberty.
Cclk clk vss 69f
Crst_n rst_n vss 122f
Ctest_mode test_mode vss 1.4f
Ctest_code_7 test_code_7 vss 2.2f
Ctest_code_6 test_code_6 vss 3f
Ctest_code_5 test_code_5 vss 3.1f
Ctest_code_4 test_code_4 vss 3f
Ctest_code_3 test_code_3 vss 3f
Ctest_code_2 test_code_2 vss 3f
Ctest_code_1 test_code_1 vss 3.1f
Ctest_code_0 test_code_0 vss 3.1f
Ccomparator comparator vss 24f

* INPUT BRIDGES
Ainputs [clk rst_n test_mode test_code_7 test_code_6 test_code_5 test_code_4 test_code_3 test_code_2
+ test_code_1 test_code_0 comparator] [clk_d rst_n_d test_mode_d test_code_7_d test_code_6_d test_code_5_d
+ test_code_4_d test_code_3_d test_code_2_d test_code_1_d test_code_0_d comparator_d] to_gates
.model to_gates adc_bridge(in_low={vlogic/2} in_high={vlogic/2} rise_delay=10p fall_delay=10p)

* GATE NETLIST IN ICARUS
* delay is the flip-flops' clock-to-output time at a light load (typical Liberty, sg13g2_dfrbpq_1).
Agates [clk_d rst_n_d test_mode_d test_code_7_d test_code_6_d test_code_5_d test_code_4_d test_code_3_d
+ test_code_2_d test_code_1_d test_code_0_d comparator_d] [phi_d dac_7_d dac_6_d dac_5_d dac_4_d dac_3_d
+ dac_2_d dac_1_d dac_0_d code_7_d code_6_d code_5_d code_4_d code_3_d code_2_d code_1_d code_0_d valid_d
+ decision_d] gates
.model gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/sar_logic.vvp"] delay=150p

* OUTPUT DRIVERS
* A ramp of the kit's unloaded edge behind the output resistance of a single-drive cell, so the load
* shapes the edge as it would on the gates (sg13g2_dfrbpq_1, 20-80 % transition against load).
Aoutputs [phi_d dac_7_d dac_6_d dac_5_d dac_4_d dac_3_d dac_2_d dac_1_d dac_0_d code_7_d code_6_d code_5_d
+ code_4_d code_3_d code_2_d code_1_d code_0_d valid_d decision_d] [phi_o dac_7_o dac_6_o dac_5_o dac_4_o
+ dac_3_o dac_2_o dac_1_o dac_0_o code_7_o code_6_o code_5_o code_4_o code_3_o code_2_o code_1_o code_0_o
+ valid_o decision_o] from_gates
.model from_gates dac_bridge(out_low=0 out_high={vlogic} out_undef={vlogic/2} t_rise=30p t_fall=30p)
Rphi phi_o phi 2.5k
Rdac_7 dac_7_o dac_7 2.5k
Rdac_6 dac_6_o dac_6 2.5k
Rdac_5 dac_5_o dac_5 2.5k
Rdac_4 dac_4_o dac_4 2.5k
Rdac_3 dac_3_o dac_3 2.5k
Rdac_2 dac_2_o dac_2 2.5k
Rdac_1 dac_1_o dac_1 2.5k
Rdac_0 dac_0_o dac_0 2.5k
Rcode_7 code_7_o code_7 2.5k
Rcode_6 code_6_o code_6 2.5k
Rcode_5 code_5_o code_5 2.5k
Rcode_4 code_4_o code_4 2.5k
Rcode_3 code_3_o code_3 2.5k
Rcode_2 code_2_o code_2 2.5k
Rcode_1 code_1_o code_1 2.5k
Rcode_0 code_0_o code_0 2.5k
Rvalid valid_o valid 2.5k
Rdecision decision_o decision 2.5k
.ends
