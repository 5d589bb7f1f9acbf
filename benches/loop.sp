* bipolar_core loop gain of the PTAT and CTAT loops

* SUPPLY
Vdd avdd 0 {vdd}

* NEXT STAGES
* Each core drives what follows it in the converter: the comparator's A input in reset (phi held low through
* its level shifter), the interface mirrors and behind dacref the DAC at code 0x80, and the bias pins of both.
* The code lines sit on the rail or on ground as the level shifters would hold them.
.subckt next_stages avdd dvdd vss ptat ref bias
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref avdd vss vss vss vss vss vss vss vss avdd avdd avdd avdd avdd avdd avdd inb bias current_dac
xcomparator avdd vss dvdd ptat inb phi bias decision current_comparator
xshiftphi avdd dvdd vss vss phi phib level_shifter
cdecision decision vss 5f
.ends
Vdvdd dvdd 0 {vlogic}
Xnext_ptat avdd dvdd 0 ptat ref bias next_stages
Xnext_ctat avdd dvdd 0 ctat_ptat ctat_ref ctat_bias next_stages

* PTAT LOOP, BROKEN AT THE BASE FOLLOWER GATE
* The follower inside the core is scaled to nothing in .control and this copy takes its place, so the
* inductor holds its gate at the core's own operating point. Keep its size in step with XMF of the cell.
* An extracted core numbers its devices anew, so benches/loop.py finds every finger of the follower by
* its nets and puts an alter line for each below the FOLLOWERS OFF line.
Xptat avdd 0 ptat ref bias bipolar_core
XMF_copy xptat.pg3 ptat_gate xptat.base 0 sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Lptat xptat.d1 ptat_gate 1e9
Cptat ptat_gate ptat_inject 1
Vptat_inject ptat_inject 0 dc 0 ac 1

* CTAT LOOP, BROKEN AT ITS FOLLOWER GATE
* Same for XMF3 of the cell.
Xctat avdd 0 ctat_ptat ctat_ref ctat_bias bipolar_core
XMF3_copy xctat.pg4 ctat_gate xctat.base3 0 sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Lctat xctat.d3 ctat_gate 1e9
Cctat ctat_gate ctat_inject 1
Vctat_inject ctat_inject 0 dc 0 ac 1

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0. Self-heating is switched off as in the
* schematic, and the reset comes before the followers are scaled, because it would undo them.
alterparam npn13g2 selft=0
reset

* FOLLOWERS OFF
op
ac dec 40 10 1g

* PTAT LOOP
let ptat_loop = -v(xptat.d1)/v(ptat_gate)
let ptat_db = db(ptat_loop)
let ptat_phase = 180/pi*cph(ptat_loop)
meas ac ptat_ugf when ptat_db=0
meas ac ptat_phase_ugf find ptat_phase at=ptat_ugf
let ptat_margin = 180 + ptat_phase_ugf
let ptat_dc_db = ptat_db[0]

* CTAT LOOP
let ctat_loop = -v(xctat.d3)/v(ctat_gate)
let ctat_db = db(ctat_loop)
let ctat_phase = 180/pi*cph(ctat_loop)
meas ac ctat_ugf when ctat_db=0
meas ac ctat_phase_ugf find ctat_phase at=ctat_ugf
let ctat_margin = 180 + ctat_phase_ugf
let ctat_dc_db = ctat_db[0]

* FIGURES
let phase_margin = min(ptat_margin, ctat_margin)
let ptat_ugf_mhz = ptat_ugf/1e6
let ctat_ugf_mhz = ctat_ugf/1e6
echo "phase_margin_deg = $&phase_margin"
echo "ptat_margin_deg = $&ptat_margin"
echo "ctat_margin_deg = $&ctat_margin"
echo "ptat_ugf_mhz = $&ptat_ugf_mhz"
echo "ctat_ugf_mhz = $&ctat_ugf_mhz"
echo "ptat_dc_gain_db = $&ptat_dc_db"
echo "ctat_dc_gain_db = $&ctat_dc_db"
.endc
.end
