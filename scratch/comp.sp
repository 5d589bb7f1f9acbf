* scratch compliance of the DAC output
.param code_on=1
vavdd avdd 0 {vdd}
vvss vss 0 0
xcore avdd vss ptat ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 out bias current_dac
vout out 0 1
vptat ptat 0 1
vbias bias 0 0.6
vd7 d7 0 {code_on*vdd}
vdb7 db7 0 {(1-code_on)*vdd}
vd6 d6 0 {code_on*vdd}
vdb6 db6 0 {(1-code_on)*vdd}
vd5 d5 0 {code_on*vdd}
vdb5 db5 0 {(1-code_on)*vdd}
vd4 d4 0 {code_on*vdd}
vdb4 db4 0 {(1-code_on)*vdd}
vd3 d3 0 {code_on*vdd}
vdb3 db3 0 {(1-code_on)*vdd}
vd2 d2 0 {code_on*vdd}
vdb2 db2 0 {(1-code_on)*vdd}
vd1 d1 0 {code_on*vdd}
vdb1 db1 0 {(1-code_on)*vdd}
vd0 d0 0 {code_on*vdd}
vdb0 db0 0 {(1-code_on)*vdd}
.options method=gear rshunt=1e12 gmin=1e-11
.control
set num_threads=1
dc vout 1.0 3.0 0.02
let iout = -i(vout)
let iptat = -i(vptat)
let ref_out = iout[0]
let ref_ptat = iptat[0]
let drop_out = 1 - iout/ref_out
let drop_ptat = 1 - iptat/ref_ptat
meas dc out_limit when drop_out = 0.0002 rise=1
print v(dacref)[0]
alterparam code_on=0
reset
dc vout 1.0 3.0 0.02
let iout = -i(vout)
let ref_out = iout[0]
let drop_out = 1 - iout/ref_out
meas dc out_limit_zero when drop_out = 0.0002 rise=1
dc vptat 1.0 3.0 0.02
let iptat = -i(vptat)
let ref_ptat = iptat[0]
let drop_ptat = 1 - iptat/ref_ptat
meas dc ptat_limit when drop_ptat = 0.0002 rise=1
.endc
.end
