.subckt current_dac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 out cascode_gate

* MSB REFERENCE DIODE, CASCODE STACKED ON THE SOURCE DIODE
XMref_src1 gate_msb gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel for matching
XMref_src2 gate_msb gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_src3 gate_msb gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_src4 gate_msb gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wide and short, so dacref sits about 70 mV higher and the cells' cascodes take that much of the
* sources' headroom, which the sources can spare at every corner.
XMref_cas1 dacref dacref gate_msb gate_msb sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; in its own well, so the cascode gates sit a body effect higher and the output reaches the comparator's input voltage
XMref_cas2 dacref dacref gate_msb gate_msb sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMref_cas3 dacref dacref gate_msb gate_msb sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMref_cas4 dacref dacref gate_msb gate_msb sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* MSB CELLS, 16 LSB EACH
XMbit7_src1 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src2 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src3 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src4 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src5 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src6 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src7 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_src8 bit7_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit7_cas1 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas2 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas3 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas4 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas5 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas6 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas7 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_cas8 bit7_com dacref bit7_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit7_out out db7 bit7_com avdd sg13_hv_pmos w=4u l=0.5u ng=8 as=0.68p ad=0.68p ps=4.34u pd=4.34u
XMbit7_dump dump d7 bit7_com avdd sg13_hv_pmos w=4u l=0.5u ng=8 as=0.68p ad=0.68p ps=4.34u pd=4.34u

XMbit6_src1 bit6_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit6_src2 bit6_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit6_src3 bit6_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit6_src4 bit6_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit6_cas1 bit6_com dacref bit6_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit6_cas2 bit6_com dacref bit6_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit6_cas3 bit6_com dacref bit6_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit6_cas4 bit6_com dacref bit6_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit6_out out db6 bit6_com avdd sg13_hv_pmos w=2u l=0.5u ng=4 as=0.34p ad=0.34p ps=2.34u pd=2.34u
XMbit6_dump dump d6 bit6_com avdd sg13_hv_pmos w=2u l=0.5u ng=4 as=0.34p ad=0.34p ps=2.34u pd=2.34u

XMbit5_src1 bit5_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit5_src2 bit5_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit5_cas1 bit5_com dacref bit5_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit5_cas2 bit5_com dacref bit5_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit5_out out db5 bit5_com avdd sg13_hv_pmos w=1u l=0.5u ng=2 as=0.17p ad=0.17p ps=1.34u pd=1.34u
XMbit5_dump dump d5 bit5_com avdd sg13_hv_pmos w=1u l=0.5u ng=2 as=0.17p ad=0.17p ps=1.34u pd=1.34u

XMbit4_src1 bit4_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit4_cas1 bit4_com dacref bit4_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit4_out out db4 bit4_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit4_dump dump d4 bit4_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OFFSET, 30 CELLS
XMoff_src1 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src2 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src3 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src4 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src5 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src6 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src7 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src8 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src9 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src10 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src11 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src12 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src13 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src14 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src15 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src16 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src17 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src18 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src19 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src20 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src21 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src22 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src23 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src24 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src25 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src26 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src27 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src28 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src29 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_src30 off_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_cas1 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas2 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas3 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas4 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas5 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas6 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas7 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas8 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas9 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas10 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas11 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas12 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas13 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas14 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas15 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas16 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas17 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas18 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas19 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas20 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas21 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas22 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas23 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas24 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas25 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas26 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas27 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas28 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas29 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_cas30 out dacref off_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SPLIT STAGE, 16 LSB DOWN TO 4 LSB
XMsplit_src split_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_cas split_casc dacref split_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsplit_in_casc1 split_casc split_casc split_gate vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked diodes give the output the input's drain voltage
XMsplit_in_casc2 split_casc split_casc split_gate vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_in_casc3 split_casc split_casc split_gate vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_in_casc4 split_casc split_casc split_gate vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_in1 split_gate split_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel for matching
XMsplit_in2 split_gate split_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_in3 split_gate split_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_in4 split_gate split_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_out_casc casc_lsb split_casc split_mid vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMsplit_out split_mid split_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LSB REFERENCE DIODE, 1 LSB A CELL
XMlsb_ref_src1 gate_lsb gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlsb_ref_src2 gate_lsb gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlsb_ref_src3 gate_lsb gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlsb_ref_src4 gate_lsb gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlsb_ref_cas1 casc_lsb casc_lsb gate_lsb gate_lsb sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlsb_ref_cas2 casc_lsb casc_lsb gate_lsb gate_lsb sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlsb_ref_cas3 casc_lsb casc_lsb gate_lsb gate_lsb sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlsb_ref_cas4 casc_lsb casc_lsb gate_lsb gate_lsb sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LSB CELLS
XMbit3_src1 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src2 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src3 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src4 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src5 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src6 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src7 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_src8 bit3_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit3_cas1 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas2 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas3 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas4 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas5 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas6 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas7 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_cas8 bit3_com casc_lsb bit3_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit3_out out db3 bit3_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit3_dump dump d3 bit3_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMbit2_src1 bit2_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit2_src2 bit2_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit2_src3 bit2_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit2_src4 bit2_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit2_cas1 bit2_com casc_lsb bit2_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit2_cas2 bit2_com casc_lsb bit2_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit2_cas3 bit2_com casc_lsb bit2_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit2_cas4 bit2_com casc_lsb bit2_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit2_out out db2 bit2_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit2_dump dump d2 bit2_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMbit1_src1 bit1_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit1_src2 bit1_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit1_cas1 bit1_com casc_lsb bit1_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit1_cas2 bit1_com casc_lsb bit1_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit1_out out db1 bit1_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit1_dump dump d1 bit1_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

XMbit0_src1 bit0_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMbit0_cas1 bit0_com casc_lsb bit0_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMbit0_out out db0 bit0_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMbit0_dump dump d0 bit0_com avdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OFFSET, 4 LSB MORE
* Four LSB units on top of the 30 cells move every code down by four, which centres the codes of the
* mismatch spread between 0 and 255 at -20 and 80 C.
XMoff_lsb_src1 off_lsb_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_lsb_src2 off_lsb_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_lsb_src3 off_lsb_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_lsb_src4 off_lsb_src gate_lsb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMoff_lsb_cas1 out casc_lsb off_lsb_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_lsb_cas2 out casc_lsb off_lsb_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_lsb_cas3 out casc_lsb off_lsb_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMoff_lsb_cas4 out casc_lsb off_lsb_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DUMP
* The dump sits where the output does, behind a cascode like the comparator's inputs, so a cell's common
* node does not jump when it is switched and kick the shared gates, whose recovery takes microseconds.
XMdump_cascode dump_low cascode_gate dump dump sg13_hv_pmos w=3u l=2u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMdump dump_low dump_low vss vss sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; takes the unselected currents
* At code 0xFF no cell is steered to the dump, so one MSB unit always feeds it. Without it the dump node
* floats and the dump cascode leaves saturation.
XMkeep_src keep_src gate_msb avdd avdd sg13_hv_pmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one MSB unit
XMkeep_cas dump dacref keep_src avdd sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as the cells' cascodes

* WIRING
Cdacref_est dacref vss 5f ; wire estimate
Cgate_msb_est gate_msb vss 10f ; wire estimate
Cgate_lsb_est gate_lsb vss 5f ; wire estimate
Ccasc_lsb_est casc_lsb vss 5f ; wire estimate
Cout_est out vss 20f ; wire estimate
Cdump_est dump vss 20f ; wire estimate

.ends
