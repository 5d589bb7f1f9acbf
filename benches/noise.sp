* tustempsar noise: the signal path and the comparator at reset release, at one temperature and code
.csparam temperature={temperature}
.csparam half_avdd={vdd/2}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* SIGNAL PATH
xcore avdd vss ina ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 inb bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
cdecision comparison 0 5f

* PROBE OF THE LATCH NODES
* No DC and no admittance, it only gives .ac and .noise an input. A probe current i moves
* v(na) - v(nb) as I_A - I_B = 2i does, once the cascodes have passed I_A and I_B to the latch.
iprobe xcomparator.na xcomparator.nb dc 0 ac 1

* RELEASED LATCH
* Both branches are open (1e15 Ohm) in the transient. For .ac and .noise they close: rstb at avdd opens
* the reset switch, and the inductor holds na and nb together at DC only, so the latch sits balanced as
* at reset release and carries the small I_A - I_B of the code.
vrelease release 0 {vdd}
rrelease release xcomparator.rstb 1e15 noisy=0
lbalance xcomparator.na balance 1e6
rbalance balance xcomparator.nb 1e15 noisy=0

* CODE THROUGH THE LEVEL SHIFTERS
* phi is low at the operating point, so .ac and .noise see the comparator in reset as it is at
* the start of a decision. The transient raises phi at 20 ns.
vphi phi_source 0 PULSE(0 {vlogic} 20n 0.2n 0.2n 1u 2u)
rphi phi_source phi_logic 1k
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter
vbit7 bit7_source 0 {bit7*vlogic}
vbit6 bit6_source 0 {bit6*vlogic}
vbit5 bit5_source 0 {bit5*vlogic}
vbit4 bit4_source 0 {bit4*vlogic}
vbit3 bit3_source 0 {bit3*vlogic}
vbit2 bit2_source 0 {bit2*vlogic}
vbit1 bit1_source 0 {bit1*vlogic}
vbit0 bit0_source 0 {bit0*vlogic}
rbit7 bit7_source trial_7 1k
rbit6 bit6_source trial_6 1k
rbit5 bit5_source trial_5 1k
rbit4 bit4_source trial_4 1k
rbit3 bit3_source trial_3 1k
rbit2 bit2_source trial_2 1k
rbit1 bit1_source trial_1 1k
rbit0 bit0_source trial_0 1k
xshift7 avdd dvdd vss trial_7 d7 db7 level_shifter
xshift6 avdd dvdd vss trial_6 d6 db6 level_shifter
xshift5 avdd dvdd vss trial_5 d5 db5 level_shifter
xshift4 avdd dvdd vss trial_4 d4 db4 level_shifter
xshift3 avdd dvdd vss trial_3 d3 db3 level_shifter
xshift2 avdd dvdd vss trial_2 d2 db2 level_shifter
xshift1 avdd dvdd vss trial_1 d1 db1 level_shifter
xshift0 avdd dvdd vss trial_0 d0 db0 level_shifter

* KLU breaks .noise in this ngspice, so every analysis runs on Sparse.
.options sparse method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The extracted core's HBTs come without the schematic's selft=0; it is set here as in the whole-circuit decks.
alterparam npn13g2 selft=0
reset
option temp=$&temperature

* DECISION WINDOW, RESET RELEASE TO PHI2 FALLING
* The transient's operating point tries direct Newton before gmin and source stepping. Where the latch
* is weakly degenerated, at slow and -20 C, stepping alone finds no operating point and Newton does.
tran 1n 70n
meas tran release when v(xcomparator.rstb)=$&half_avdd rise=1
meas tran decide when v(xcomparator.phi2)=$&half_avdd fall=1
let window = decide - release
echo "noise op window $&window"

* The released latch's operating point is found by gmin stepping alone, so the direct Newton attempt
* is skipped from here on.
option noopiter

* LATCH RELEASED
alter rrelease = 1
alter rbalance = 1

* ADMITTANCE OF THE RELEASED LATCH
* The latch looks like (j omega C - g)/2 between na and nb, C being all that hangs on one side and g its
* negative conductance. The inductor's part is known and taken out.
ac dec 10 100k 1g
let admittance = -1/v(xcomparator.na,xcomparator.nb) - 1/j(2*pi*frequency*@lbalance[inductance])
let node_cap = 2*imag(admittance)/(2*pi*real(frequency))
let latch_g = -2*real(admittance)
wrdata admittance.txt node_cap latch_g

* LATCH AT THE OPERATING POINT
echo "noise op latch_gm $&latch_gm"
echo "noise op latch_gds $&latch_gds"
echo "noise op latch_gmb $&latch_gmb"
echo "noise op latch_degeneration $&latch_degeneration"

* NOISE OF I_A - I_B
* The last argument keeps each device's contribution, so the reset switch can be taken out.
noise v(xcomparator.na,xcomparator.nb) iprobe dec 10 1 10g 1
setplot noise1
* RESET SWITCH
wrdata spectrum.txt inoise_spectrum onoise_spectrum reset_switch
.endc
.end
