* tustempsar trim: signal path and comparator, DAC bit weights in DC, then the comparator's threshold by search
.param b7=0 b6=0 b5=0 b4=0 b3=0 b2=0 b1=0 b0=0
.param trim_first=0 trim_second=60
.param search_ohm=1e15
.csparam trim_first={trim_first}
.csparam trim_second={trim_second}
.csparam logic_v={vlogic}
.csparam search_r=10e6

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* SIGNAL PATH AND COMPARATOR
xcore avdd vss ina ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 inb bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
cdecision comparison 0 5f

* PHI THROUGH ITS LEVEL SHIFTER
* Low in DC, so the comparator sits in reset as it does while the DAC settles. In the search it rises
* every 200 ns from 20 ns on, as the clock's falling edges do in a conversion.
vphi phi_source 0 PULSE(0 {vlogic} 20n 1n 1n 99n 200n)
rphi phi_source phi_logic 1k
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter

* SEARCH CURRENT INTO THE COMPARATOR B INPUT
* Open (1 POhm) during the DC sweeps; 10 MOhm from a set level during the search.
vsearch search_source 0 0
rsearch search_source inb {search_ohm}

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
* Some seeds stop on "timestep too small" in the core at phi2's edge; trtol=1 carries them through, as in the
* convert deck.
.options method=gear rshunt=1e12 gmin=1e-11 noinit trtol=1
.probe i(xcomparator:4) i(xcomparator:5) i(xcore:3) i(xcore:4) i(xmirrors:4) i(xcomparator:1) i(xshiftphi:1) i(xcore:1) i(xdac:1)
* The comparator sinks its input currents and reads them positive; the core sources and reads negative.

.control
set wr_singlescale
set wr_vecnames
set num_threads=1
echo "trimpoints grid first $&trim_first"
echo "trimpoints grid second $&trim_second"

* Search temperatures and what the search needs of each, kept in the constant plot across the sweeps.
setplot const
let search_temperatures = vector(2)
let search_temperatures[0] = -20
let search_temperatures[1] = 80
let search_ia = vector(2)
let search_ib0 = vector(2)
let search_ib255 = vector(2)
let search_vdac0 = vector(2)
let search_vdac255 = vector(2)

* DAC WEIGHTS
* Code 0, each bit alone, then code 255: the figures walk a SAR over these weights.
foreach code 0 255
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$bit = $&level
  end
  reset
  dc temp -20 80 100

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
    let temperature = -20 + 100*index
    let current = xcomparator:b#branch[index]
    echo "trim $&temperature $name $&current"
    if $code = 0
      let current = xcomparator:a#branch[index]
      echo "trim $&temperature i_a $&current"
      let current = xcore:ptat#branch[index]
      echo "trim $&temperature i_ptat $&current"
      let current = xcore:ref#branch[index]
      echo "trim $&temperature i_ref $&current"
      let current = xmirrors:dacref#branch[index]
      echo "trim $&temperature i_dacref $&current"
    end
    let index = index + 1
  end

  let place = 0
  while place < 2
    let index = (const.search_temperatures[place] + 20)/100
    if $code = 0
      let const.search_ia[place] = xcomparator:a#branch[index]
      let const.search_ib0[place] = xcomparator:b#branch[index]
      let const.search_vdac0[place] = v(inb)[index]
    end
    if $code = 255
      let const.search_ib255[place] = xcomparator:b#branch[index]
      let const.search_vdac255[place] = v(inb)[index]
    end
    let place = place + 1
  end
  destroy all
end

* THRESHOLD SEARCH
* At each search temperature the DAC holds the code just below the ideal code, and the search current into
* the comparator's B input sets I_B - I_A for each comparison of one transient. The run stops before each fall of
* phi, reads the decision and moves the search current for the next comparison. The search steps out from
* its start with doubling steps until the decision changes, then bisects to 1/8 LSB. The threshold is the
* mean of the two closest opposite decisions, with I_A and I_B read at the comparator's ports in reset,
* 2 ns before phi rises. The hot search starts from the cold threshold.
alterparam search_ohm = $&search_r
let start = 0.5
let place = 0
while place < 2
  let temperature = search_temperatures[place]
  let lsb = (search_ib255[place] - search_ib0[place])/255
  let ideal = (search_ia[place] - search_ib0[place])/lsb
  let code = floor(ideal)
  if code < 0
    let code = 0
  end
  if code > 255
    let code = 255
  end
  let rest = code
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam b$bit = $&level
  end
  let vdac = search_vdac0[place] + (search_vdac255[place] - search_vdac0[place])*code/255
  reset
  option temp=$&temperature

  let trial = start
  let stride = 1
  let found_low = 0
  let found_high = 0
  let low = 0
  let high = 0
  let level = vdac + (trial + ideal - code)*lsb*search_r
  alter vsearch dc = $&level
  let rise = 20n
  let stop_at = rise + 97n
  stop when time > $&stop_at
  tran 0.5n 4.2u 0 1n
  let comparisons = 0
  let searching = 1
  while searching > 0
    let before = time lt (rise - 2n)
    let index = mean(before)*length(before) - 1
    let ia = xcomparator:a#branch[index]
    let ib = xcomparator:b#branch[index]
    let decided = v(comparison)[length(time) - 1]
    let difference = (ib - ia)/lsb
    if decided > logic_v/2
      let low = trial
      let difference_low = difference
      let found_low = 1
    else
      let high = trial
      let difference_high = difference
      let found_high = 1
    end
    let comparisons = comparisons + 1

    if found_low * found_high > 0
      let trial = (low + high)/2
      if high - low < 0.126
        let searching = 0
      end
    else
      if found_low > 0
        let trial = low + stride
      else
        let trial = high - stride
      end
      let stride = 2*stride
    end
    if comparisons > 19
      let searching = 0
    end

    if searching > 0
      let level = vdac + (trial + ideal - code)*lsb*search_r
      alter vsearch dc = $&level
      let rise = rise + 200n
      let stop_at = rise + 97n
      delete all
      stop when time > $&stop_at
      resume
    end
  end
  delete all
  wrdata pwave xcomparator:avdd#branch v(xcomparator.phi2) v(xcomparator.na) v(xcomparator.nb) v(xcomparator.pa) v(xcomparator.pb) v(xcomparator.rstb) v(phi)
  meas tran p_comp avg xcomparator:avdd#branch from=20n to=1.2u
  meas tran p_shift avg xshiftphi:avdd#branch from=20n to=1.2u
  meas tran p_core avg xcore:avdd#branch from=20n to=1.2u
  meas tran p_dac avg xdac:avdd#branch from=20n to=1.2u
  meas tran p_all avg vavdd#branch from=20n to=1.2u
  if found_low * found_high > 0
    let threshold = (difference_low + difference_high)/2
    echo "trimthreshold $&temperature threshold_lsb $&threshold"
    echo "trimthreshold $&temperature comparisons $&comparisons"
    let const.start[0] = threshold
  else
    echo "threshold search at $&temperature C found no change of decision"
  end
  destroy all
  let place = place + 1
end
.endc
.end
