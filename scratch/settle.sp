* tustempsar signal path: residue of I_B at the decision instant after the large SAR steps
.csparam logic_v={vlogic}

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

* CODE THROUGH THE LEVEL SHIFTERS
* The comparator stays in reset (phi low), as it is while the DAC settles. The code starts at 0x80, steps
* to 0x40 at 0.5 us, back to 0x80 at 1.5 us and to 0xC0 at 2.5 us, each a 64 LSB step of the SAR.
vphi phi_source 0 0
rphi phi_source phi_logic 1k
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter
vbit7 bit7_source 0 PWL(0 {vlogic} 0.5u {vlogic} 0.501u 0 1.5u 0 1.501u {vlogic})
vbit6 bit6_source 0 PWL(0 0 0.5u 0 0.501u {vlogic} 1.5u {vlogic} 1.501u 0 2.5u 0 2.501u {vlogic})
vlow low_source 0 0
rbit7 bit7_source trial_7 1k
rbit6 bit6_source trial_6 1k
rbit5 low_source trial_5 1k
rbit4 low_source trial_4 1k
rbit3 low_source trial_3 1k
rbit2 low_source trial_2 1k
rbit1 low_source trial_1 1k
rbit0 low_source trial_0 1k
xshift7 avdd dvdd vss trial_7 d7 db7 level_shifter
xshift6 avdd dvdd vss trial_6 d6 db6 level_shifter
xshift5 avdd dvdd vss trial_5 d5 db5 level_shifter
xshift4 avdd dvdd vss trial_4 d4 db4 level_shifter
xshift3 avdd dvdd vss trial_3 d3 db3 level_shifter
xshift2 avdd dvdd vss trial_2 d2 db2 level_shifter
xshift1 avdd dvdd vss trial_1 d1 db1 level_shifter
xshift0 avdd dvdd vss trial_0 d0 db0 level_shifter

.probe i(xcomparator:5)
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11

.control
set num_threads=1
save xcomparator:b#branch inb ina bias xdac.bit7_src xdac.bit7_com xdac.dump xdac.off_src
tran 2n 3.5u 0 1n
let i_b = xcomparator:b#branch
set wr_singlescale
set wr_vecnames
wrdata settle_wave i_b v(inb) v(ina) v(bias) v(xdac.bit7_src) v(xdac.bit7_com) v(xdac.dump) v(xdac.off_src)

* END CODES OF THE STEPS, SETTLED AFTER 1 US
meas tran ib_80 find i_b at=0.495u
meas tran ib_40 find i_b at=1.495u
meas tran ib_80_again find i_b at=2.495u
meas tran ib_c0 find i_b at=3.495u

* 95 NS AFTER EACH STEP, WHERE THE COMPARATOR LEAVES RESET
meas tran ib_40_early find i_b at=0.596u
meas tran ib_80_early find i_b at=1.596u
meas tran ib_c0_early find i_b at=2.596u

let lsb = (ib_c0 - ib_40)/128
let residue_down = (ib_40_early - ib_40)/lsb
let residue_up = (ib_80_early - ib_80_again)/lsb
let residue_c0 = (ib_c0_early - ib_c0)/lsb
let residue = max(max(abs(residue_down), abs(residue_up)), abs(residue_c0))
let lsb_na = lsb*1e9
echo "settle_residue_lsb = $&residue"
echo "residue_to_40_lsb = $&residue_down"
echo "residue_to_80_lsb = $&residue_up"
echo "residue_to_c0_lsb = $&residue_c0"
echo "lsb_na = $&lsb_na"
.endc
.end
