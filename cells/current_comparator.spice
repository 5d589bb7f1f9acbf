.subckt current_comparator avdd vss dvdd a b phi cascode_gate decision

* BIAS DIODE
* The bias current enters at cascode_gate and drops about 0.45 V across Rlift before the diode, which puts
* the input cascodes' gates that far above the bias gate.
XRlift cascode_gate bias vss rppd w=0.5u l=40u b=42 ; about 890 kOhm, so the input cascodes keep 0.1 V at code 0xFF and 80 C
XCcascode cascode_gate vss cap_cmim w=25u l=25u ; 1 pF, so neither phi's kick on the bias node nor a DAC step through the cascodes moves the gates
* Sixteen 0.5u/4u fingers, so that a series stack of sixteen such units sinks bias/256.
Xbias_dio bias bias vss vss sg13_hv_nmos w=8u l=4u ng=16 as=1.36p ad=1.36p ps=8.34u pd=8.34u ; unit of the half-LSB ratio

* HALF-LSB SINK ON B, DUMMY ON A
Xhalf_1 b bias h1 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 units in series give bias/256
Xhalf_2 h1 bias h2 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_3 h2 bias h3 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_4 h3 bias h4 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_5 h4 bias h5 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_6 h5 bias h6 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_7 h6 bias h7 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_8 h7 bias h8 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_9 h8 bias h9 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_10 h9 bias h10 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_11 h10 bias h11 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_12 h11 bias h12 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_13 h12 bias h13 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_14 h13 bias h14 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_15 h14 bias h15 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xhalf_16 h15 bias vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_1 a vss g1 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off copy, matches load and injection
Xdummy_2 g1 vss g2 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_3 g2 vss g3 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_4 g3 vss g4 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_5 g4 vss g5 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_6 g5 vss g6 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_7 g6 vss g7 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_8 g7 vss g8 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_9 g8 vss g9 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_10 g9 vss g10 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_11 g10 vss g11 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_12 g11 vss g12 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_13 g12 vss g13 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_14 g13 vss g14 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_15 g14 vss g15 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdummy_16 g15 vss vss vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* INPUT CASCODES
* Common-gate PMOS keep the core's and the DAC's output capacitance, which differ, off the latch, so both
* sides settle alike in reset. Each sits in its own well tied to its source, so it drops little of
* the DAC's headroom.
Xcas_a ca cascode_gate a a sg13_hv_pmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=9.36u pd=9.36u
Xcas_b cb cascode_gate b b sg13_hv_pmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* The latch's common mode drifts through the window after the reset charge, and the cascodes pass a
* little of that drift to their sources. A carries the core's 17 fF and B the DAC's 40 to 76 fF, so A gets
* 40 fF more, which keeps the drift from reading as a difference of about 0.6 LSB.
XCbalance a vss cap_cmim w=5.1u l=5.1u

* PHI2 DELAY
* The ramp node is held at avdd while phi is low and discharged by a bias copy after phi
* rises. phi2 falls once the detector PMOS turns on, about 25 ns later.
Xphib_p phib phi avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xphib_n phib phi vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xramp_pre ramp phi avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xramp_en ramp phi ramp_s vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xramp_dis ramp_s bias vss vss sg13_hv_nmos w=8u l=4u ng=16 as=1.36p ad=1.36p ps=8.34u pd=8.34u ; 1:1 bias copy
XCramp ramp vss cap_cmim w=3.3u l=3.3u ; sets the 25 ns delay with the bias current
Xdet_p det ramp avdd avdd sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdet_load det bias vss vss sg13_hv_nmos w=2u l=4u ng=4 as=0.34p ad=0.34p ps=2.34u pd=2.34u ; bias/4 load
Xdet_clr det phib vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xdetb_p detb det avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdetb_n detb det vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCdetb detb vss cap_cmim w=1.8u l=1.8u ; 5 fF, without it the solver stalls where det crosses and phi2 falls
Xlate_p late detb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xlate_n late detb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PHI2 = NAND(PHI, LATE)
Xphi2_pa phi2 phi avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xphi2_pb phi2 late avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xphi2_na phi2 phi phi2_s vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xphi2_nb phi2_s late vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xphi2b_p phi2b phi2 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xphi2b_n phi2b phi2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET GATE, RSTB = NAND(PHIB, PHI2)
* The reset closes only after phi2 is back high, so the p-latch is already preset
* and the SR latch never sees both inputs rise together.
Xrstb_pa rstb phib avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrstb_pb rstb phi2 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrstb_na rstb phib rstb_s vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrstb_nb rstb_s phi2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xrst_p rst rstb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrst_n rst rstb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET SWITCH
Xreset_p na rstb nb avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreset_n na rst nb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT STEERING
Xin_ap ca phi2b na avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_an ca phi2 na vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_bp cb phi2b nb avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_bn cb phi2 nb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_ap ca phi2 da avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_an ca phi2b da vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_bp cb phi2 db avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_bn cb phi2b db vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdio_a da da dsa vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about the latch's voltage, so the cascodes see no step
Xdio_b db db dsb vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRdio_a dsa vss vss rppd w=0.5u l=40u b=11
XRdio_b dsb vss vss rppd w=0.5u l=40u b=11

* N-LATCH
* The degeneration resistors carry most of the drop, so the pair's threshold mismatch enters the
* current divided by I*R and not by the device's own overdrive.
Xnlatch_a na nb sa vss sg13_hv_nmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=18.72u pd=18.72u
Xnlatch_b nb na sb vss sg13_hv_nmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XRsa sa vss vss rppd w=0.5u l=40u b=11 ; 250 kOhm, 0.4 to 0.6 V at the input currents
XRsb sb vss vss rppd w=0.5u l=40u b=11

* TRANSFER TO THE P-LATCH
Xtg_an na phi2b pa vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_ap na phi2 pa avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_bn nb phi2b pb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_bp nb phi2 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P-LATCH
Xplatch_a pa pb avdd avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xplatch_b pb pa avdd avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpre_a pa phi2b avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpre_b pb phi2b avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* P-LATCH BUFFERS
* Identical inverters isolate the p-latch from the SR latch, whose Miller load depends
* on the stored decision and would otherwise favour the previous result.
Xpab_p pab pa avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpab_n pab pa vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xpbb_p pbb pb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpbb_n pbb pb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH, SET BY PBB HIGH (I_A WINS), RESET BY PAB HIGH
Xq_pa q_m pab avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xq_pb q qb q_m avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xq_na q pab vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xq_nb q qb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_pa qb_m pbb avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xqb_pb qb q qb_m avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xqb_na qb pbb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xqb_nb qb q vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT INVERTER ON DVDD
Xout_p decision qb dvdd dvdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xout_n decision qb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

Cna_est na vss 3f ; wire estimate
Cnb_est nb vss 3f ; wire estimate
Cramp_est ramp vss 1f ; wire estimate
Cphi2_est phi2 vss 3f ; wire estimate
Cphi2b_est phi2b vss 3f ; wire estimate
.ends
