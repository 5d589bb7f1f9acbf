* tustempsar signal path: residue of I_B where phi rises after the large SAR steps, clocked as in a conversion
.csparam logic_v={vlogic}
.csparam supply_v={vdd}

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

* PHI AT 5 MHZ
* phi is the inverted clock: it falls on each rising clock edge (k*200 ns) and rises 100 ns later.
vphi phi_source 0 PULSE(0 {vlogic} 0.1u 1n 1n 99n 200n)
rphi phi_source phi_logic 1k
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter

* CODE ON THE RISING CLOCK EDGES
* 0x7F for three cycles, then five cycles each of 0x80 from 0.6 us, 0x40 from 1.6 us, 0x80 from 2.6 us
* and 0xC0 from 3.6 us.
vbit7 bit7_source 0 PWL(0 0 0.6u 0 0.601u {vlogic} 1.6u {vlogic} 1.601u 0 2.6u 0 2.601u {vlogic})
vbit6 bit6_source 0 PWL(0 {vlogic} 0.6u {vlogic} 0.601u 0 1.6u 0 1.601u {vlogic} 2.6u {vlogic} 2.601u 0
+ 3.6u 0 3.601u {vlogic})
vlow low_source 0 PWL(0 {vlogic} 0.6u {vlogic} 0.601u 0)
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

* The extracted core's HBTs come without the schematic's selft=0, and their thermal nodes went NaN in the
* operating point at slow. Self-heating is switched off as in the schematic.
alterparam npn13g2 selft=0
reset

save xcomparator:b#branch phi_logic xcomparator.pa xcomparator.pb
tran 2n 4.6u 0 1n
let i_b = xcomparator:b#branch
let half = logic_v/2

* I_B WHERE PHI RISES
* I_B is read where phi crosses half the logic rail at the level shifter's input, the end of the DAC's
* settling window. Behind the shifter the reset opens and moves I_B by tens of LSB within a nanosecond.
* The first cycle after each step is read against the fifth of the same code, whose kicks of phi, phi2
* and the reset are the same, and the fourth shows how far the fifth still moves.
meas tran ib_80_carry_first find i_b when v(phi_logic)=$&half rise=1 td=0.6u
meas tran ib_80_carry_fourth find i_b when v(phi_logic)=$&half rise=1 td=1.2u
meas tran ib_80_carry find i_b when v(phi_logic)=$&half rise=1 td=1.4u
meas tran ib_40_first find i_b when v(phi_logic)=$&half rise=1 td=1.6u
meas tran ib_40_fourth find i_b when v(phi_logic)=$&half rise=1 td=2.2u
meas tran ib_40 find i_b when v(phi_logic)=$&half rise=1 td=2.4u
meas tran ib_80_first find i_b when v(phi_logic)=$&half rise=1 td=2.6u
meas tran ib_80_fourth find i_b when v(phi_logic)=$&half rise=1 td=3.2u
meas tran ib_80 find i_b when v(phi_logic)=$&half rise=1 td=3.4u
meas tran ib_c0_first find i_b when v(phi_logic)=$&half rise=1 td=3.6u
meas tran ib_c0_fourth find i_b when v(phi_logic)=$&half rise=1 td=4.2u
meas tran ib_c0 find i_b when v(phi_logic)=$&half rise=1 td=4.4u

* DECISION OF EVERY CYCLE
* The p-latch is read 5 ns before phi falls. A cycle counts as decided when pa and pb lie more than half
* of avdd apart; a failed read leaves both at zero and counts as undecided.
let swing = supply_v/2
let undecided = 0
let first_undecided = -1
let cycle = 0
while cycle < 23
  let pa_end = 0
  let pb_end = 0
  let t_end = cycle*200n + 195n
  meas tran pa_end find v(xcomparator.pa) at=$&t_end
  meas tran pb_end find v(xcomparator.pb) at=$&t_end
  if abs(pa_end - pb_end) < swing
    let undecided = undecided + 1
    if first_undecided < 0
      let first_undecided = cycle
    end
  end
  let cycle = cycle + 1
end

* RESIDUES
let lsb = (ib_c0 - ib_40)/128
let residue_carry = (ib_80_carry_first - ib_80_carry)/lsb
let residue_to_40 = (ib_40_first - ib_40)/lsb
let residue_to_80 = (ib_80_first - ib_80)/lsb
let residue_to_c0 = (ib_c0_first - ib_c0)/lsb
let residue = max(max(abs(residue_to_40), abs(residue_to_80)), max(abs(residue_to_c0), abs(residue_carry)))
let drift_carry = abs(ib_80_carry - ib_80_carry_fourth)
let drift_40 = abs(ib_40 - ib_40_fourth)
let drift_80 = abs(ib_80 - ib_80_fourth)
let drift_c0 = abs(ib_c0 - ib_c0_fourth)
let drift = max(max(drift_carry, drift_40), max(drift_80, drift_c0))/lsb
let lsb_na = lsb*1e9

* A residue is printed only when the latch decided in every cycle, so the row fails without a figure.
if undecided > 0
  echo "settling: the latch did not decide in $&undecided of 23 cycles, first in cycle $&first_undecided"
else
  echo "settle_residue_lsb = $&residue"
  echo "residue_7f_to_80_lsb = $&residue_carry"
  echo "residue_80_to_40_lsb = $&residue_to_40"
  echo "residue_40_to_80_lsb = $&residue_to_80"
  echo "residue_80_to_c0_lsb = $&residue_to_c0"
  echo "reference_drift_lsb = $&drift"
  echo "lsb_na = $&lsb_na"
end
.endc
.end
