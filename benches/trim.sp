* tustempsar trim: core, mirrors and DAC in DC, each DAC bit read alone
.param b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param trim_first=0 trim_second=60
.csparam trim_first={trim_first}
.csparam trim_second={trim_second}

* SUPPLIES
vavdd avdd 0 {vdd}
vvss vss 0 0

* SIGNAL PATH
xcore avdd vss ptat ref bias bipolar_core
xmirrors avdd vss ptat ref dac ina inb dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 dac current_dac

* COMPARATOR INPUT IN RESET
* While the DAC settles, the comparator's reset switch joins a and b and both currents flow into its
* p-latch pair, which then acts as two diodes on avdd. The latch pair and the reset switch stand in for
* the comparator here: its latches have no DC solution of their own and stall the sweep. The half-LSB
* sink and the bias diode load the core's bias output as in the comparator.
xload_a ina ina avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload_b inb inb avdd avdd sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rreset ina inb 20k
xload_bias bias bias vss vss sg13_hv_nmos w=8u l=4u ng=16 as=1.36p ad=1.36p ps=8.34u pd=8.34u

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

* Some mismatch seeds find no operating point without a shunt; 1 TOhm on every node leaks at most 3.6 pA.
.options rshunt=1e12
.probe i(xmirrors:6) i(xmirrors:7)
* The mirrors sink these currents; the deck prints them negated, as read at the comparator's ports.

.control
set num_threads=1
echo "trimpoints grid first $&trim_first"
echo "trimpoints grid second $&trim_second"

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

  let count = length(xmirrors:b#branch)
  let index = 0
  while index < count
    let temperature = -20 + 5*index
    let current = -xmirrors:b#branch[index]
    echo "trim $&temperature $name $&current"
    if $code = 0
      let current = -xmirrors:a#branch[index]
      echo "trim $&temperature i_a $&current"
    end
    let index = index + 1
  end
  destroy all
end
.endc
.end
