tustempsar trim: core, mirrors, DAC and comparator input in DC, each DAC bit read alone
.param b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param trim_first=0 trim_second=60

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* SIGNAL PATH
* The comparator is held in reset (phi low), as it is while the DAC settles.
xcore avdd vss ptat ref bias bipolar_core
xmirrors avdd vss ptat ref dac ina inb dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 dac current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
vphi phi 0 0
cload comparison 0 5f

* DAC CODE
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

.probe i(xcomparator:4) i(xcomparator:5)

.control
set num_threads=1
echo "trimpoints grid first {trim_first}"
echo "trimpoints grid second {trim_second}"

* Code 0, each bit alone, then code 255: the figures walk a SAR over these weights.
foreach code 0 1 2 4 8 16 32 64 128 255
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$bit = $&level
  end
  reset
  dc temp -20 80 5

  if $code = 0
    set name = i_b_0
  else
    if $code = 255
      set name = i_b_255
    else
      let position = log($code)/log(2) + 0.5
      let position = floor(position)
      set name = i_b_bit$&position
    end
  end

  let count = length(xcomparator:b#branch)
  let index = 0
  while index < count
    let temperature = -20 + 5*index
    let current = xcomparator:b#branch[index]
    echo "trim $&temperature $name $&current"
    if $code = 0
      let current = xcomparator:a#branch[index]
      echo "trim $&temperature i_a $&current"
    end
    let index = index + 1
  end
  destroy all
end
.endc
.end
