.subckt current_comparator avdd vss dvdd a b phi bias decision

* BIAS DIODE
* Sixteen 0.5u/4u fingers, so that a series stack of sixteen such units sinks bias/256.
Xbias_dio bias bias vss vss sg13_hv_nmos w=8u l=4u ng=16 as=1.36p ad=1.36p ps=8.34u pd=8.34u ; unit of the half-LSB ratio

* HALF-LSB SINK ON A, DUMMY ON B
Xhalf_1 a bias h1 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 16 units in series give bias/256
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
Xdummy_1 b vss g1 vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; off copy, matches load and injection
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
* The reset closes only after phi2 is back high, so the n-latch is already cleared
* and the SR latch never sees both inputs fall together.
Xrstb_pa rstb phib avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrstb_pb rstb phi2 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrstb_na rstb phib rstb_s vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrstb_nb rstb_s phi2 vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xrst_p rst rstb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrst_n rst rstb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* RESET SWITCH
* Every switch on the input nodes is a full transmission gate. A lone PMOS with its
* well on avdd barely conducts at 1.3 V on ss at -20 C, and the node it feeds collapses.
Xreset_p a rstb b avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xreset_n a rst b vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT STEERING
Xin_ap a phi2b pa avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_an a phi2 pa vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_bp b phi2b pb avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xin_bn b phi2 pb vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_ap a phi2 da avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_an a phi2b da vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_bp b phi2 db avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdump_bn b phi2b db vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xdio_a da da avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same VSG as the latch pair
Xdio_b db db avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same VSG as the latch pair

* P-LATCH
Xplatch_a pa pb avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for offset, short enough to regenerate in 25 ns
Xplatch_b pb pa avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long for offset, short enough to regenerate in 25 ns

* TRANSFER TO THE N-LATCH
Xtg_an pa phi2b na vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_ap pa phi2 na avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_bn pb phi2b nb vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtg_bp pb phi2 nb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* N-LATCH
Xnlatch_a na nb vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnlatch_b nb na vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xclr_a na phi2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xclr_b nb phi2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* N-LATCH BUFFERS
* Identical inverters isolate the n-latch from the SR latch, whose Miller load depends
* on the stored decision and would otherwise favour the previous result.
Xnab_p nab na avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnab_n nab na vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xnbb_p nbb nb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnbb_n nbb nb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SR LATCH, SET BY NBB LOW (I_A WINS), RESET BY NAB LOW
Xq_pa q nbb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_pb q qb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_na q nbb q_m vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xq_nb q_m qb vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_pa qb nab avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_pb qb q avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_na qb nab qb_m vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xqb_nb qb_m q vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT INVERTER ON DVDD
Xout_p decision qb dvdd dvdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xout_n decision qb vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

Cpa_est pa vss 3f ; wire estimate
Cpb_est pb vss 3f ; wire estimate
Cramp_est ramp vss 1f ; wire estimate
Cphi2_est phi2 vss 3f ; wire estimate
Cphi2b_est phi2b vss 3f ; wire estimate
.ends
