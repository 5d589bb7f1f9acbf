* tustempsar forced-code mode: two forced codes in one run, with their currents and decisions
.include $ROOT/cells/tustempsar.spice
* XSPICE devices cut trtol to 1 unless xtrtol is given; 7 is ngspice's own default.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam logic_v={vlogic}

* CODES
* first_N and second_N are the bits of the two codes, set by the bench for each run.
.param bit7={first_7*vlogic} bit6={first_6*vlogic} bit5={first_5*vlogic} bit4={first_4*vlogic}
.param bit3={first_3*vlogic} bit2={first_2*vlogic} bit1={first_1*vlogic} bit0={first_0*vlogic}
.param next7={second_7*vlogic} next6={second_6*vlogic} next5={second_5*vlogic} next4={second_4*vlogic}
.param next3={second_3*vlogic} next2={second_2*vlogic} next1={second_1*vlogic} next0={second_0*vlogic}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* CLOCK AND CONTROLS
* clk idles high, so the comparator sits in reset through the operating point.
* Rising edges at 0.3 us + k*200 ns. test_mode is high throughout.
vclk clk_source 0 PULSE({vlogic} 0 0.2u 1n 1n 99n 200n)
rclk clk_source clk 1k
vrst rst_source 0 PWL(0 0 0.1u 0 0.101u {vlogic})
rrst rst_source rst_n 1k
vmode mode_source 0 {vlogic}
rmode mode_source test_mode 1k
vcode7 code7 0 PWL(0 {bit7} 0.75u {bit7} 0.751u {next7})
vcode6 code6 0 PWL(0 {bit6} 0.75u {bit6} 0.751u {next6})
vcode5 code5 0 PWL(0 {bit5} 0.75u {bit5} 0.751u {next5})
vcode4 code4 0 PWL(0 {bit4} 0.75u {bit4} 0.751u {next4})
vcode3 code3 0 PWL(0 {bit3} 0.75u {bit3} 0.751u {next3})
vcode2 code2 0 PWL(0 {bit2} 0.75u {bit2} 0.751u {next2})
vcode1 code1 0 PWL(0 {bit1} 0.75u {bit1} 0.751u {next1})
vcode0 code0 0 PWL(0 {bit0} 0.75u {bit0} 0.751u {next0})
rcode7 code7 test_code_7 1k
rcode6 code6 test_code_6 1k
rcode5 code5 test_code_5 1k
rcode4 code4 test_code_4 1k
rcode3 code3 test_code_3 1k
rcode2 code2 test_code_2 1k
rcode1 code1 test_code_1 1k
rcode0 code0 test_code_0 1k

* OUTPUT LOADS
cloadv valid 0 5f
cloadd decision 0 5f

.probe i(xcomparator:4) i(xcomparator:5)

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0, and their thermal nodes made the operating
* point fail at tt. Self-heating is switched off here as in the schematic, before the first analysis, because
* the co-simulated logic does not survive a reset after a transient.
alterparam npn13g2 selft=0
reset
save xcomparator:a#branch xcomparator:b#branch decision

* Edge 2 loads the first code; edges 3 and 4 sample its decisions and the reset phase after edge 3 gives
* its currents. Edge 4 loads the second code, read the same way two cycles later.
tran 5n 1.36u
rusage all

meas tran ia find xcomparator:a#branch at=0.795u
meas tran ib_first find xcomparator:b#branch at=0.795u
meas tran ib_second find xcomparator:b#branch at=1.195u
meas tran decision_first find v(decision) at=0.95u
meas tran decision_second find v(decision) at=1.35u

echo "testmode run i_a $&ia"
echo "testmode run i_b_first $&ib_first"
echo "testmode run i_b_second $&ib_second"
echo "testmode run decision_first $&decision_first"
echo "testmode run decision_second $&decision_second"
echo "testmode run vlogic $&logic_v"
.endc
.end
