* tustempsar trim: signal path and comparator, DAC bit weights in DC, then the comparator's threshold by search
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
* Open (1 POhm) during the DC sweep; 10 MOhm from a set level during the search.
vsearch search_source 0 0
rsearch search_source inb {search_ohm}

* DAC CODE
* In the first DC sweep the code follows the temperature, so that one sweep reads every code it needs without
* solving an operating point again (an operating point from zero takes 5 to 9 s). The sweep's cost is in its
* temperature steps (about 0.17 s each at tt, whatever the code), not in its code steps, so it has few: -20 to
* 82.5 C in 2.5 C steps, code 0 on the 5 C grid and one code between two grid points: bits 0 to 6 alone, then
* code 127, between -20 and 20 C and again between 40 and 80 C. Bit 7 alone is not read: the steps to and from
* it found no operating point by Newton at some temperatures and went back to gmin stepping (6 s each), while
* code 127 did not. The figures take each reading's share of the full span I_B(255) - I_B(0) linearly between
* its two temperatures, and bit 7 as the span less code 127's share; DC superposition holds to 5 digits here
* (at -20 C, tt: I_B(127) + I_B(128) - I_B(0) = I_B(255) = 2.45558 uA). Code 255 has a sweep of its own: its
* dump node carries no current, and from there no step to another code found its operating point by Newton
* (each such step went back to gmin stepping, 5 to 9 s). Elsewhere, with code_mode at 1, the code comes from
* vcode.
* The code's node is dac_code, not code: the control section's vectors share the namespace of the
* transient's node voltages, and a node named code turned the search's held code into a waveform.
.func between_code(j) {j < 6.5 ? pow(2, j) : (j < 7.5 ? 127 : (j > 11.5 && j < 18.5 ? pow(2, j - 12) : (j < 19.5 ? 127 : 0)))}
.func dac_bit(c, b) {floor((c + 0.5)/pow(2, b)) - 2*floor((c + 0.5)/pow(2, b + 1))}
vmode code_mode 0 0
vcode code_set 0 0
Bindex sweep_index 0 V = floor((temper + 20)/2.5 + 0.5)
Bcode dac_code 0 V = v(code_mode) > 0.5 ? v(code_set) : (v(sweep_index) - 2*floor(v(sweep_index)/2) > 0.5 ? between_code((v(sweep_index) - 1)/2) : 0)
Bd7 d7 0 V = {vdd}*dac_bit(v(dac_code), 7)
Bd6 d6 0 V = {vdd}*dac_bit(v(dac_code), 6)
Bd5 d5 0 V = {vdd}*dac_bit(v(dac_code), 5)
Bd4 d4 0 V = {vdd}*dac_bit(v(dac_code), 4)
Bd3 d3 0 V = {vdd}*dac_bit(v(dac_code), 3)
Bd2 d2 0 V = {vdd}*dac_bit(v(dac_code), 2)
Bd1 d1 0 V = {vdd}*dac_bit(v(dac_code), 1)
Bd0 d0 0 V = {vdd}*dac_bit(v(dac_code), 0)
Bdb7 db7 0 V = {vdd} - v(d7)
Bdb6 db6 0 V = {vdd} - v(d6)
Bdb5 db5 0 V = {vdd} - v(d5)
Bdb4 db4 0 V = {vdd} - v(d4)
Bdb3 db3 0 V = {vdd} - v(d3)
Bdb2 db2 0 V = {vdd} - v(d2)
Bdb1 db1 0 V = {vdd} - v(d1)
Bdb0 db0 0 V = {vdd} - v(d0)

* Some mismatch seeds find no operating point without a shunt; 1 TOhm on every node leaks at most 3.6 pA.
.options klu method=gear rshunt=1e12 gmin=1e-11 noinit gminfactor=3
.probe i(xcomparator:4) i(xcomparator:5) i(xcore:3) i(xcore:4) i(xmirrors:4)
* The comparator sinks its input currents and reads them positive; the core sources and reads negative.

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0, and with self-heating some mismatch seeds
* find no operating point at 80 C. It is switched off as in the schematic; every analysis below resets first.
alterparam npn13g2 selft=0
echo "trimpoints grid first $&trim_first"
echo "trimpoints grid second $&trim_second"

* DC SWEEPS
* Code 0 on the 5 C grid and one code between grid points, -20 to 82.5 C (see DAC CODE above).
reset
dc temp -20 82.5 2.5
let count = length(xcomparator:b#branch)
if count < 42
  echo "trim sweep stopped at point $&count of 42"
end
let index = 0
while index < count
  let temperature = -20 + 2.5*index
  let current = xcomparator:b#branch[index]
  let between = (index - 1)/2
  if index - 2*floor(index/2) = 0
    echo "trim $&temperature i_b_0 $&current"
    let current = xcomparator:a#branch[index]
    echo "trim $&temperature i_a $&current"
    let current = xcore:ptat#branch[index]
    echo "trim $&temperature i_ptat $&current"
    let current = xcore:ref#branch[index]
    echo "trim $&temperature i_ref $&current"
    let current = xmirrors:dacref#branch[index]
    echo "trim $&temperature i_dacref $&current"
  else
    let bit = between
    if between > 11
      let bit = between - 12
    end
    if bit >= 0 & bit < 7 & (between < 8 | between > 11) & between < 20
      echo "trim $&temperature i_b_bit$&bit $&current"
    end
    if bit = 7 & (between = 7 | between = 19)
      echo "trim $&temperature i_b_127 $&current"
    end
  end
  let index = index + 1
end

reset
alter vmode dc = 1
alter vcode dc = 255
dc temp -20 80 5
let count = length(xcomparator:b#branch)
if count < 21
  echo "trim code 255 sweep stopped at point $&count of 21"
end
let index = 0
while index < count
  let temperature = -20 + 5*index
  let current = xcomparator:b#branch[index]
  echo "trim $&temperature i_b_255 $&current"
  let index = index + 1
end

* What each search needs at -20 and 80 C, from the grid points: I_A, I_B and the B input's voltage at codes 0
* and 255.
setplot const
let search_temperatures = vector(2)
let search_temperatures[0] = -20
let search_temperatures[1] = 80
let search_ia = vector(2)
let search_ib0 = vector(2)
let search_ib255 = vector(2)
let search_vdac0 = vector(2)
let search_vdac255 = vector(2)
let start = 0.5
setplot dc2
let place = 0
while place < 2
  let grid = (const.search_temperatures[place] + 20)/5
  let const.search_ib255[place] = xcomparator:b#branch[grid]
  let const.search_vdac255[place] = v(inb)[grid]
  let place = place + 1
end
setplot dc1
let place = 0
while place < 2
  let grid = (const.search_temperatures[place] + 20)/2.5
  let const.search_ia[place] = xcomparator:a#branch[grid]
  let const.search_ib0[place] = xcomparator:b#branch[grid]
  let const.search_vdac0[place] = v(inb)[grid]
  let place = place + 1
end

* THRESHOLD SEARCH
* At each search temperature the DAC holds the code just below the ideal code, and the search current into
* the comparator's B input sets I_B - I_A for each comparison. Each comparison is a transient of its own from
* the operating point, with phi rising at 20 ns: it reads I_A and I_B at the comparator's ports in reset 2 ns
* before phi rises, and the decision just before phi falls. One transient stopped before each fall of phi and
* resumed with the next search current stalled on "timestep too small" in the Q2 array at the first step after
* a resume for some seeds (design-failure note on the start-up fix's operating points). The search works in
* the measured I_B - I_A: each comparison also shows how far the measured difference lay from the aimed one
* (the DC estimate of the B input's voltage is off by up to a quarter LSB), and the next aim takes that out.
* It steps out from its start, doubling the step, until the decision changes, then bisects to 1/8 LSB; the
* threshold is the mean of the two closest opposite decisions. The cold search starts at the designed +0.5
* LSB with a 1 LSB step, because the seeds' thresholds spread 2.4 LSB (1 sigma) around 0; the hot one starts
* at the cold threshold with a 1/4 LSB step, because a seed's threshold moves by at most 1.09 LSB from -20 to
* 80 C (60 seeds of the three corners, run at commit e017777). Against a 1/4 LSB step at both, the cold
* search of a seed 2 LSB away takes 7 comparisons instead of 9.
* The search runs at reltol=3e-4 with trtol=1, and KLU solves the matrix in every analysis, as in the convert
* deck. With the default trtol, 18 of 20 seeds at slow stopped on "timestep too small" in the core's HBTs a few
* ns after an edge of phi or phi2; trtol=1 carries them. At reltol=1e-3, 6 of 60 seeds still stopped there and
* the thresholds of tt seed 5 and fast seed 4 moved by 0.25 and 0.17 LSB against reltol=1e-4; at 3e-4 they
* moved by less than 0.001 LSB and the two runs took 172 and 208 s instead of 211 and 252 s.
* The hot search loads circuit_80.cir, the same circuit with the core's node voltages at the end of a
* temperature sweep to 80 C as nodesets (benches/two_pass.py writes it): from the -20 C nodesets, one seed
* at slow lost its 80 C operating points.
setplot const
let ia = 0
let ib = 0
let decided = 0
let place = 0
while place < 2
  setplot const
  destroy all
  let temperature = search_temperatures[place]
  if place = 1
    source circuit_80.cir
    alterparam npn13g2 selft=0
  end
  alterparam search_ohm = $&search_r

  let lsb = (search_ib255[place] - search_ib0[place])/255
  let ideal = (search_ia[place] - search_ib0[place])/lsb
  let code = floor(ideal)
  if code < 0
    let code = 0
  end
  if code > 255
    let code = 255
  end
  let vdac = search_vdac0[place] + (search_vdac255[place] - search_vdac0[place])*code/255
  reset
  option temp=$&temperature
  option reltol=3e-4 trtol=1
  alter vmode dc = 1
  alter vcode dc = $&code

  let target = start
  let aim = target
  let stride = 1 - 0.75*place
  let found_low = 0
  let found_high = 0
  let low = 0
  let high = 0
  let comparisons = 0
  let searching = 1
  while searching > 0
    let level = vdac + (aim + ideal - code)*lsb*search_r
    alter vsearch dc = $&level
    tran 0.5n 117n 0 1n
    let before = time lt 18n
    let index = mean(before)*length(before) - 1
    let const.ia[0] = xcomparator:a#branch[index]
    let const.ib[0] = xcomparator:b#branch[index]
    let const.decided[0] = v(comparison)[length(time) - 1]
    setplot const
    destroy all

    let difference = (ib - ia)/lsb
    if decided > logic_v/2
      if found_low = 0 | difference > low
        let low = difference
      end
      let found_low = 1
    else
      if found_high = 0 | difference < high
        let high = difference
      end
      let found_high = 1
    end
    let comparisons = comparisons + 1
    let miss = difference - aim

    if found_low * found_high > 0
      let target = (low + high)/2
      if high - low < 0.126
        let searching = 0
      end
    else
      if found_low > 0
        let target = low + stride
      else
        let target = high - stride
      end
      let stride = 2*stride
    end
    if comparisons > 19
      let searching = 0
    end
    let aim = target - miss
  end
  if found_low * found_high > 0
    let threshold = (low + high)/2
    echo "trimthreshold $&temperature threshold_lsb $&threshold"
    echo "trimthreshold $&temperature comparisons $&comparisons"
    let start = threshold
  else
    echo "threshold search at $&temperature C found no change of decision"
  end
  let place = place + 1
end
.endc
.end
