* bipolar_core supply shift with the comparator and the interface mirrors as load

* SUPPLY
Vdd avdd 0 {vdd}

* CORE AND MIRRORS
Xcore avdd 0 ptat ref bias bipolar_core
Xmirrors avdd 0 ref dacref interface_mirrors
Xcomparator avdd 0 dvdd ptat b 0 bias decision current_comparator
Vdvdd dvdd 0 1.2

* NEXT STAGES
* The comparator sits in reset (phi low) with a current near the middle of the DAC's range on its B input,
* and the DAC reference is a PMOS diode.
XMdacref dacref dacref avdd avdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Idac avdd b 2u

Rtemp avdd 0 1meg ; reads the run temperature
.probe i(xcore:3) i(xcore:4)
.options reltol=1e-5

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0, and their thermal nodes went NaN in the
* operating point at slow. Self-heating is switched off as in the schematic.
alterparam npn13g2 selft=0
reset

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
