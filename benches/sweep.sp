* tustempsar sweep: I_A, I_OFF and I_FS at the comparator ports over temperature, for the model
.param b=0

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* SIGNAL PATH, COMPARATOR IN RESET
xcore avdd vss ina ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 inb bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
cdecision comparison 0 5f
vphi phi_source 0 0
rphi phi_source phi_logic 1k
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter

* DAC CODE, 0x00 OR 0xFF
vd7 d7 0 {b*vdd}
vdb7 db7 0 {(1-b)*vdd}
vd6 d6 0 {b*vdd}
vdb6 db6 0 {(1-b)*vdd}
vd5 d5 0 {b*vdd}
vdb5 db5 0 {(1-b)*vdd}
vd4 d4 0 {b*vdd}
vdb4 db4 0 {(1-b)*vdd}
vd3 d3 0 {b*vdd}
vdb3 db3 0 {(1-b)*vdd}
vd2 d2 0 {b*vdd}
vdb2 db2 0 {(1-b)*vdd}
vd1 d1 0 {b*vdd}
vdb1 db1 0 {(1-b)*vdd}
vd0 d0 0 {b*vdd}
vdb0 db0 0 {(1-b)*vdd}

.options method=gear
.probe i(xcomparator:4) i(xcomparator:5)

.control
set num_threads=1
foreach level 0 1
  alterparam b = $level
  reset
  dc temp -30 90 5
  let count = length(xcomparator:a#branch)
  let index = 0
  while index < count
    let temperature = -30 + 5*index
    let current = xcomparator:b#branch[index]
    echo "sweep $&temperature i_b_$level $&current"
    if $level = 0
      let current = xcomparator:a#branch[index]
      echo "sweep $&temperature i_a $&current"
    end
    let index = index + 1
  end
  destroy all
end
.endc
.end
