.subckt interface_mirrors avdd vss ptat ref dac a b dacref

* REFERENCE INPUT, FOUR UNITS
XRref ref ref_gate vss rppd w=0.5u l=40u b=15 ; the drop biases every cascode gate of the block
XMref_casc1 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc2 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc3 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc4 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref1 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long channel, near strong inversion, for the dacref ratio
XMref2 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref3 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref4 ref_mid ref_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DACREF OUTPUT, ONE UNIT
XMdacref_casc dacref ref dacref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacref dacref_mid ref_gate vss vss sg13_hv_nmos w=1u l=40u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PTAT INPUT AND A OUTPUT
XMptat_casc ptat ref ptat_mid vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; near the reference cascodes' density
XMptat ptat_mid ptat vss vss sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; static input: four times B's area at B's W/L, so the same saturation margin
XMa_casc a ref a_mid vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMa a_mid ptat vss vss sg13_hv_nmos w=4u l=16u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DAC INPUT AND B OUTPUT
XMdac_casc dac ref dac_mid vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMdac dac_mid dac vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2u x 8u: must settle a 64 LSB step to 0.2 LSB in 95 ns, a larger gate does not
XMb_casc b ref b_mid vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMb b_mid dac vss vss sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRING
Cref_est ref vss 10f ; wire estimate
Cref_gate_est ref_gate vss 5f ; wire estimate
Ca_mid_est a_mid vss 2f ; wire estimate
Cb_mid_est b_mid vss 2f ; wire estimate

.ends
