.subckt interface_mirrors avdd vss ref dacref

* REFERENCE INPUT, FOUR UNITS
XRref ref ref_gate vss rppd w=0.5u l=40u b=15 ; the drop biases every cascode gate of the block
XMref_casc1 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc2 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc3 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref_casc4 ref_gate ref ref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMref1 ref_mid ref_gate vss vss sg13_hv_nmos w=2u l=80u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 160 um2 at the reference's current density, for the dacref ratio
XMref2 ref_mid ref_gate vss vss sg13_hv_nmos w=2u l=80u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref3 ref_mid ref_gate vss vss sg13_hv_nmos w=2u l=80u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMref4 ref_mid ref_gate vss vss sg13_hv_nmos w=2u l=80u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DACREF OUTPUT, ONE UNIT
XMdacref_casc dacref ref dacref_mid vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMdacref dacref_mid ref_gate vss vss sg13_hv_nmos w=2u l=80u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRING
Cref_est ref vss 10f ; wire estimate
Cref_gate_est ref_gate vss 5f ; wire estimate

.ends
