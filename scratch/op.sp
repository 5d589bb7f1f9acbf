* scratch headroom of the direct path
.param b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0
xcore avdd vss ptat_c ref bias bipolar_core
vsa ptat_c ina 0
vsb dac_c inb 0
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 dac_c bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
vphi phi 0 0
vd7 d7 0 {b7*vdd}
vdb7 db7 0 {(1-b7)*vdd}
vd6 d6 0 {b6*vdd}
vdb6 db6 0 {(1-b6)*vdd}
vd5 d5 0 {b5*vdd}
vdb5 db5 0 {(1-b5)*vdd}
vd4 d4 0 {b4*vdd}
vdb4 db4 0 {(1-b4)*vdd}
vd3 d3 0 {b3*vdd}
vdb3 db3 0 {(1-b3)*vdd}
vd2 d2 0 {b2*vdd}
vdb2 db2 0 {(1-b2)*vdd}
vd1 d1 0 {b1*vdd}
vdb1 db1 0 {(1-b1)*vdd}
vd0 d0 0 {b0*vdd}
vdb0 db0 0 {(1-b0)*vdd}
.options method=gear rshunt=1e12 gmin=1e-11
.probe i(xcore:1) i(xdac:1) i(xcomparator:1) i(xmirrors:1)
.control
set num_threads=1
foreach t 0
option temp=$t
foreach c 0 1
alterparam b7=$c
alterparam b6=$c
alterparam b5=$c
alterparam b4=$c
alterparam b3=$c
alterparam b2=$c
alterparam b1=$c
alterparam b0=$c
reset
op
echo "T $t code $c"
print i(vsa) i(vsb) i(vavdd) xcore:avdd#branch xdac:avdd#branch xcomparator:avdd#branch xmirrors:avdd#branch

end
end
.endc
.end
