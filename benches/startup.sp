* bipolar_core start-up after 1 us and 100 us supply ramps

* SUPPLIES
Vfast avdd_fast 0 pwl(0 0 1u {vdd})
Vslow avdd_slow 0 pwl(0 0 100u {vdd})
Vref avdd_ref 0 pwl(0 0 100n {vdd})

* CORES
Xfast avdd_fast 0 ptat_fast ref_fast bias_fast bipolar_core
Xslow avdd_slow 0 ptat_slow ref_slow bias_slow bipolar_core
Xref avdd_ref 0 ptat_ref ref_ref bias_ref bipolar_core

* FORCED START OF THE REFERENCE
* The reference's supply comes up in 100 ns, then bench pulses pull its PMOS mirror and cascode gates down
* for 2 us, so the reference runs whatever its own start-up does.
Ikick_mirror xref.pg2 0 pwl(0 0 100n 0 110n 2u 2.1u 2u 2.11u 0)
Ikick_cascode xref.pcg 0 pwl(0 0 100n 0 110n 2u 2.1u 2u 2.11u 0)

* LOADS, NMOS CASCODE DIODES AS AT THE MIRROR INPUTS
.subckt diode_load in vss
XMcasc in in mid vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMdiode mid mid vss vss sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
.ends
Xload_ptat_fast ptat_fast 0 diode_load
Xload_ref_fast ref_fast 0 diode_load
Xload_bias_fast bias_fast 0 diode_load
Xload_ptat_slow ptat_slow 0 diode_load
Xload_ref_slow ref_slow 0 diode_load
Xload_bias_slow bias_slow 0 diode_load
Xload_ptat_ref ptat_ref 0 diode_load
Xload_ref_ref ref_ref 0 diode_load
Xload_bias_ref bias_ref 0 diode_load

.probe i(xfast:3) i(xslow:3) i(xref:3)
.options method=gear reltol=1e-4

.control
set num_threads=1
* Every core starts from zero: with uic, no operating point is solved at zero supply.
tran 20n 160u uic
let i_fast = -xfast:ptat#branch
let i_slow = -xslow:ptat#branch
let i_ref = -xref:ptat#branch
let error_fast = abs(i_fast/i_ref - 1)
let error_slow = abs(i_slow/i_ref - 1)

* SETTLING, LAST ENTRY INTO THE 1 % BAND
* A core that never enters the band, or ends outside it, gets no figure.
meas tran enter_fast when error_fast=0.01 fall=last
meas tran enter_slow when error_slow=0.01 fall=last
let final_fast = error_fast[length(error_fast)-1]
let final_slow = error_slow[length(error_slow)-1]
let settle_fast = max((enter_fast - 1u)/1u, 0)
let settle_slow = max((enter_slow - 100u)/1u, 0)
let settle = max(settle_fast, settle_slow)
let final_ptat_ua = i_ref[length(i_ref)-1]/1u
echo "ptat_final_ua = $&final_ptat_ua"
if final_fast < 0.01
  if final_slow < 0.01
    echo "settle_us = $&settle"
    echo "settle_fast_us = $&settle_fast"
    echo "settle_slow_us = $&settle_slow"
  end
end
.endc
.end
