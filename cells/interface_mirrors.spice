.subckt interface_mirrors avdd vss ptat ref dac a b dacref

* PTAT INPUT AND A OUTPUT
Rptat ptat ptat_gate vss rppd w=0.5u l=25u b=15 ; sets the wide-swing drain voltage of the mirror devices
XMptat_casc ptat_gate ptat ptat_mid vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMptat ptat_mid ptat_gate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 32 um2 for matching, wide for low saturation voltage
XMa_casc a ptat a_mid vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa a_mid ptat_gate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; same device as the input

* DAC INPUT AND B OUTPUT
Rdac dac dac_gate vss rppd w=0.5u l=25u b=15 ; same as the PTAT input
XMdac_casc dac_gate dac dac_mid vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdac dac_mid dac_gate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMb_casc b dac b_mid vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb b_mid dac_gate vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* REFERENCE INPUT, FOUR UNITS
Rref ref ref_gate vss rppd w=0.5u l=40u b=15 ; the reference carries less than half the PTAT current
XMref_casc1 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc2 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc3 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc4 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref1 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref2 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref3 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref4 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DACREF OUTPUT, ONE UNIT
XMdacref_casc dacref ref dacref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacref dacref_mid ref_gate vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
Cptat_gate_est ptat_gate vss 5f ; wire estimate
Cdac_gate_est dac_gate vss 5f ; wire estimate
Cref_gate_est ref_gate vss 5f ; wire estimate
Ca_mid_est a_mid vss 2f ; wire estimate
Cb_mid_est b_mid vss 2f ; wire estimate

.ends
