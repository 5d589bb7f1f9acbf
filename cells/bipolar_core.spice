.subckt bipolar_core avdd vss ptat ref bias

* PTAT PAIR
* Q1 and Q2 are 8 and 64 single-emitter devices so that their saturation-current mismatch averages out.
* Self-heating is off on every HBT: it is below 1 mK at these currents, and its thermal node can stall the
* operating point with NaN.
XQ1_1 c1 base vss vss npn13G2 selft=0
XQ1_2 c1 base vss vss npn13G2 selft=0
XQ1_3 c1 base vss vss npn13G2 selft=0
XQ1_4 c1 base vss vss npn13G2 selft=0
XQ1_5 c1 base vss vss npn13G2 selft=0
XQ1_6 c1 base vss vss npn13G2 selft=0
XQ1_7 c1 base vss vss npn13G2 selft=0
XQ1_8 c1 base vss vss npn13G2 selft=0
XQ2_1 c2 base e2 vss npn13G2 selft=0
XQ2_2 c2 base e2 vss npn13G2 selft=0
XQ2_3 c2 base e2 vss npn13G2 selft=0
XQ2_4 c2 base e2 vss npn13G2 selft=0
XQ2_5 c2 base e2 vss npn13G2 selft=0
XQ2_6 c2 base e2 vss npn13G2 selft=0
XQ2_7 c2 base e2 vss npn13G2 selft=0
XQ2_8 c2 base e2 vss npn13G2 selft=0
XQ2_9 c2 base e2 vss npn13G2 selft=0
XQ2_10 c2 base e2 vss npn13G2 selft=0
XQ2_11 c2 base e2 vss npn13G2 selft=0
XQ2_12 c2 base e2 vss npn13G2 selft=0
XQ2_13 c2 base e2 vss npn13G2 selft=0
XQ2_14 c2 base e2 vss npn13G2 selft=0
XQ2_15 c2 base e2 vss npn13G2 selft=0
XQ2_16 c2 base e2 vss npn13G2 selft=0
XQ2_17 c2 base e2 vss npn13G2 selft=0
XQ2_18 c2 base e2 vss npn13G2 selft=0
XQ2_19 c2 base e2 vss npn13G2 selft=0
XQ2_20 c2 base e2 vss npn13G2 selft=0
XQ2_21 c2 base e2 vss npn13G2 selft=0
XQ2_22 c2 base e2 vss npn13G2 selft=0
XQ2_23 c2 base e2 vss npn13G2 selft=0
XQ2_24 c2 base e2 vss npn13G2 selft=0
XQ2_25 c2 base e2 vss npn13G2 selft=0
XQ2_26 c2 base e2 vss npn13G2 selft=0
XQ2_27 c2 base e2 vss npn13G2 selft=0
XQ2_28 c2 base e2 vss npn13G2 selft=0
XQ2_29 c2 base e2 vss npn13G2 selft=0
XQ2_30 c2 base e2 vss npn13G2 selft=0
XQ2_31 c2 base e2 vss npn13G2 selft=0
XQ2_32 c2 base e2 vss npn13G2 selft=0
XQ2_33 c2 base e2 vss npn13G2 selft=0
XQ2_34 c2 base e2 vss npn13G2 selft=0
XQ2_35 c2 base e2 vss npn13G2 selft=0
XQ2_36 c2 base e2 vss npn13G2 selft=0
XQ2_37 c2 base e2 vss npn13G2 selft=0
XQ2_38 c2 base e2 vss npn13G2 selft=0
XQ2_39 c2 base e2 vss npn13G2 selft=0
XQ2_40 c2 base e2 vss npn13G2 selft=0
XQ2_41 c2 base e2 vss npn13G2 selft=0
XQ2_42 c2 base e2 vss npn13G2 selft=0
XQ2_43 c2 base e2 vss npn13G2 selft=0
XQ2_44 c2 base e2 vss npn13G2 selft=0
XQ2_45 c2 base e2 vss npn13G2 selft=0
XQ2_46 c2 base e2 vss npn13G2 selft=0
XQ2_47 c2 base e2 vss npn13G2 selft=0
XQ2_48 c2 base e2 vss npn13G2 selft=0
XQ2_49 c2 base e2 vss npn13G2 selft=0
XQ2_50 c2 base e2 vss npn13G2 selft=0
XQ2_51 c2 base e2 vss npn13G2 selft=0
XQ2_52 c2 base e2 vss npn13G2 selft=0
XQ2_53 c2 base e2 vss npn13G2 selft=0
XQ2_54 c2 base e2 vss npn13G2 selft=0
XQ2_55 c2 base e2 vss npn13G2 selft=0
XQ2_56 c2 base e2 vss npn13G2 selft=0
XQ2_57 c2 base e2 vss npn13G2 selft=0
XQ2_58 c2 base e2 vss npn13G2 selft=0
XQ2_59 c2 base e2 vss npn13G2 selft=0
XQ2_60 c2 base e2 vss npn13G2 selft=0
XQ2_61 c2 base e2 vss npn13G2 selft=0
XQ2_62 c2 base e2 vss npn13G2 selft=0
XQ2_63 c2 base e2 vss npn13G2 selft=0
XQ2_64 c2 base e2 vss npn13G2 selft=0
XR1 e2 vss vss rppd w=0.5u l=34.85u b=7 ; sets IE = dVBE/R1 = 0.38 uA at 27 C

* COLLECTOR BUFFERS
XMN1 d1 gcas c1 vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as MN2 so both collectors sit at one voltage
XMN2 pg2 gcas c2 vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; short channel, only holds the collector

* BASE DRIVE
* The follower carries IC/2 on top of the two base currents to keep the base pole well above the loop's
* crossover. The outputs take 3/4 of their PTAT share from pg2 and 1/4 from pg3, which adds back IB.
XMF pg3 d1 base vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide for gm at the base node
XMS base ns vss vss sg13_hv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to MSD
XCD1 d1 vss cap_cmim w=28u l=28u ; dominant pole of the PTAT loop

* COLLECTOR MIRROR
XP1 p1d pg2 avdd avdd sg13_hv_pmos w=4u l=40u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.5u x 40u units, long for matching
XPC1 d1 pcg p1d avdd sg13_hv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; short cascode, one unit per mirror unit
XP2 p2d pg2 avdd avdd sg13_hv_pmos w=4u l=40u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as P1
XPC2 pg2 pcg p2d avdd sg13_hv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as PC1
XP3 p3d pg3 avdd avdd sg13_hv_pmos w=2u l=40u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; senses IC/2 plus both base currents
XPC3 pg3 pcg p3d avdd sg13_hv_pmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same density as PC2

* BIASES
XP6 p6d pg2 avdd avdd sg13_hv_pmos w=4u l=40u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; IC copy for the cascode bias
XPC6 gcas pcg p6d avdd sg13_hv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as PC1
XMG gcas gcas nb vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; collectors sit one VGS of MNB above ground
XMNB nb nb vss vss sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; VGS about 0.7 V at 27 C
XP7 p7d pg2 avdd avdd sg13_hv_pmos w=2u l=40u ng=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; IC/2 for the follower
XPC7 ns pcg p7d avdd sg13_hv_pmos w=4u l=1u ng=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same density as PC2
XMSD ns ns vss vss sg13_hv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; long channel, its error goes into I_PTAT at a quarter
XMY pcg nb vss vss sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about IC/2 into PCB
XPCB pcg pcg avdd avdd sg13_hv_pmos w=0.5u l=28u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long channel, leaves 0.3 to 0.5 V across the mirror units

* CTAT CELL
* Q3, four units
XQ3_1 c3 base3 vss vss npn13G2 selft=0
XQ3_2 c3 base3 vss vss npn13G2 selft=0
XQ3_3 c3 base3 vss vss npn13G2 selft=0
XQ3_4 c3 base3 vss vss npn13G2 selft=0
XR2 base3 vss vss rppd w=0.5u l=62.7u b=39 ; VBE/R2 = 0.47 uA at 27 C, trimmed with R1 for the curvature
XP5 p5d pg2 avdd avdd sg13_hv_pmos w=4u l=40u ng=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; IC copy biases Q3
XPC5 d3 pcg p5d avdd sg13_hv_pmos w=8u l=1u ng=8 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same as PC1
XMN3 d3 gcas c3 vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same as MN1
XMF3 pg4 d3 base3 vss sg13_hv_nmos w=2u l=1u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; carries VBE/R2 and the base current of Q3
XP4 p4d pg4 avdd avdd sg13_hv_pmos w=5u l=40u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; ten units, about the density of P2
XPC4 pg4 pcg p4d avdd sg13_hv_pmos w=10u l=1u ng=10 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same density as PC2
XCD3 d3 vss cap_cmim w=14u l=14u ; dominant pole of the CTAT loop

* OUTPUTS
XPptat_ic ptat_sum pg2 avdd avdd sg13_hv_pmos w=16u l=40u ng=32 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; 32 units
XPptat_ib ptat_sum pg3 avdd avdd sg13_hv_pmos w=5u l=40u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 units
XPCptat ptat pcg ptat_sum avdd sg13_hv_pmos w=42u l=1u ng=42 as=14.28p ad=14.28p ps=84.68u pd=84.68u ; one unit per mirror unit
XPref_ic ref_sum pg2 avdd avdd sg13_hv_pmos w=3u l=40u ng=6 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 6 units
XPref_ib ref_sum pg3 avdd avdd sg13_hv_pmos w=1u l=40u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2 units
XPref_ctat ref_sum pg4 avdd avdd sg13_hv_pmos w=5u l=40u ng=10 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 10 units
XPCref ref pcg ref_sum avdd sg13_hv_pmos w=18u l=1u ng=18 as=6.12p ad=6.12p ps=36.68u pd=36.68u ; one unit per mirror unit
XPbias_ic bias_sum pg2 avdd avdd sg13_hv_pmos w=1.5u l=40u ng=3 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 3 units
XPbias_ib bias_sum pg3 avdd avdd sg13_hv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 1 unit
XPbias_ctat bias_sum pg4 avdd avdd sg13_hv_pmos w=2.5u l=40u ng=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 5 units
XPCbias bias pcg bias_sum avdd sg13_hv_pmos w=9u l=1u ng=9 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; one unit per mirror unit

* START-UP
XPW kick vss avdd avdd sg13_hv_pmos w=0.5u l=200u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pull-up, the only static start-up current
XMKILL kick nb vss vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, holds kick near ground once nb is up
XMK1 pg2 kick vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; pulls the mirror gate down in the zero state
XMK2 pcg kick vss vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same for the cascode gate

.ends
