.subckt level_shifter avdd dvdd vss in out outb

* INPUT INVERTER ON DVDD
Xinv_p inb in dvdd dvdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinv_n inb in vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* CROSS-COUPLED CORE
* The pull-downs see only vlogic on their gates, so they are made about four times stronger
* than the long cross-coupled loads at avdd 3.6 V on ss and -20 C.
Xpull_n1 n1 in vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, vlogic gate drive
Xpull_n2 n2 inb vss vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; wide, vlogic gate drive
Xload_p1 n1 n2 avdd avdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, loses the fight
Xload_p2 n2 n1 avdd avdd sg13_hv_pmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, loses the fight

* OUTPUT BUFFERS
Xout_p out n1 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xout_n out n1 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xoutb_p outb n2 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoutb_n outb n2 vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

Cn1_est n1 vss 2f ; wire estimate
Cn2_est n2 vss 2f ; wire estimate
.ends
