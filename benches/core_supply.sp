* bipolar_core alone: supply shift with the comparator's input devices as load

* SUPPLY
Vdd avdd 0 {vdd}

* CORE
Xcore avdd 0 ptat ref bias bipolar_core

* NEXT STAGES
* The comparator's input cascode, latch device and bias input, and the reference input of the interface
* mirrors, placed in the bench so that the drawn core is the only block: its outputs sit at the voltages
* they see in the converter.
XMcascode ptat_latch bias ptat ptat sg13_hv_pmos w=8u l=2u ng=4 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XMlatch ptat_latch ptat_latch ptat_source 0 sg13_hv_nmos w=16u l=1u ng=8 as=2.72p ad=2.72p ps=18.72u pd=18.72u
XRlatch ptat_source 0 0 rppd w=0.5u l=40u b=11
XRref ref ref_gate 0 rppd w=0.5u l=40u b=15
XMref ref_gate ref_gate 0 0 sg13_hv_nmos w=4u l=40u ng=4 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XRlift bias bias_gate 0 rppd w=0.5u l=40u b=27
XMbias bias_gate bias_gate 0 0 sg13_hv_nmos w=8u l=4u ng=16 as=1.36p ad=1.36p ps=8.34u pd=8.34u

Rtemp avdd 0 1meg ; reads the run temperature
.probe i(xcore:3) i(xcore:4)
.options reltol=1e-5

.control
set num_threads=1

* SUPPLY SWEEP
dc Vdd 3.0 3.6 0.1
let ratio = xcore:ptat#branch/xcore:ref#branch
let span = vecmax(ratio) - vecmin(ratio)
let vce1 = v(xcore.c1)
let vce2 = v(xcore.c2) - v(xcore.e2)
let vce3 = v(xcore.c3)
let vce_max = max(max(vecmax(vce1), vecmax(vce2)), vecmax(vce3))
let vce_min = min(min(vecmin(vce1), vecmin(vce2)), vecmin(vce3))

* SLOPE AT 3.3 V, 1 C EITHER SIDE
alter Vdd dc=3.3
op
let run_c = @rtemp[temp]
let hot_c = run_c + 1
let cold_c = run_c - 1
set hot_c = $&hot_c
set cold_c = $&cold_c
option temp=$hot_c
op
let ratio_hot = xcore:ptat#branch/xcore:ref#branch
option temp=$cold_c
op
let ratio_cold = xcore:ptat#branch/xcore:ref#branch
let slope = (op2.ratio_hot - ratio_cold)/2
let shift = dc1.span/slope
let vce_max = dc1.vce_max
let vce_min = dc1.vce_min

* FIGURES
echo "shift_c = $&shift"
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
echo "ratio_slope_per_c = $&slope"
.endc
.end
