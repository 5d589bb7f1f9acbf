* tustempsar forced-code mode: decisions two codes either side of the ideal code
.include cells/tustempsar.spice
* The run stopped on "timestep too small" at clock edges, at a different edge for each corner. A 1 TOhm shunt
* on every node (at most 3.6 pA), a junction gmin of 1e-11 (7 pA, 0.1 % of a Q2 unit's current), a 1 ns step
* ceiling and a tight truncation-error bound (trtol=1) carry it through. KLU is the faster solver at this size.
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11 klu itl4=100 trtol=1
.param c7=0 c6=0 c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 high=0
* forced at 0 to 255 gives that one code's decision, as a tester would read it
.param forced=-1
.csparam forced={forced}
.csparam logic_v={vlogic}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* CLOCK AND CONTROLS
* clk idles high, so the comparator sits in reset through the operating point.
* Rising edges at 0.3 us + k*200 ns. test_mode is high throughout.
vclk clk_source 0 PULSE({vlogic} 0 0.2u 1n 1n 99n 200n)
rclk clk_source clk 1k
vrst rst_source 0 PWL(0 0 0.1u 0 0.101u {vlogic})
rrst rst_source rst_n 1k
vmode mode_source 0 {vlogic}
rmode mode_source test_mode 1k
* the first run forces 0x00 and then 0xFF; later runs force one code throughout
vcode7 code7 0 PWL(0 {c7*vlogic} 0.75u {c7*vlogic} 0.751u {(c7+high-c7*high)*vlogic})
vcode6 code6 0 PWL(0 {c6*vlogic} 0.75u {c6*vlogic} 0.751u {(c6+high-c6*high)*vlogic})
vcode5 code5 0 PWL(0 {c5*vlogic} 0.75u {c5*vlogic} 0.751u {(c5+high-c5*high)*vlogic})
vcode4 code4 0 PWL(0 {c4*vlogic} 0.75u {c4*vlogic} 0.751u {(c4+high-c4*high)*vlogic})
vcode3 code3 0 PWL(0 {c3*vlogic} 0.75u {c3*vlogic} 0.751u {(c3+high-c3*high)*vlogic})
vcode2 code2 0 PWL(0 {c2*vlogic} 0.75u {c2*vlogic} 0.751u {(c2+high-c2*high)*vlogic})
vcode1 code1 0 PWL(0 {c1*vlogic} 0.75u {c1*vlogic} 0.751u {(c1+high-c1*high)*vlogic})
vcode0 code0 0 PWL(0 {c0*vlogic} 0.75u {c0*vlogic} 0.751u {(c0+high-c0*high)*vlogic})
rcode7 code7 test_code_7 1k
rcode6 code6 test_code_6 1k
rcode5 code5 test_code_5 1k
rcode4 code4 test_code_4 1k
rcode3 code3 test_code_3 1k
rcode2 code2 test_code_2 1k
rcode1 code1 test_code_1 1k
rcode0 code0 test_code_0 1k

* OUTPUT LOADS
cloadv valid 0 5f
cloadd decision 0 5f

.probe i(xcomparator:4) i(xcomparator:5)

.control
set num_threads=1
if forced >= 0
  let rest = forced
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam c$bit = $&level
  end
  reset
  save decision
  tran 5n 0.96u 0 1n
  meas tran level find v(decision) at=0.95u
  echo "testmode forced code $&forced"
  echo "testmode forced decision $&level"
  echo "testmode forced vlogic $&logic_v"
else
  * Ideal code from the end codes: edge 2 loads 0x00, edge 4 loads 0xFF.
  alterparam high = 1
  reset
  save xcomparator:a#branch xcomparator:b#branch
  tran 5n 1.2u 0 1n
  meas tran ia find xcomparator:a#branch at=0.795u
  meas tran ib_low find xcomparator:b#branch at=0.795u
  meas tran ib_high find xcomparator:b#branch at=1.195u
  let ideal = 256*(ia - ib_low)/((ib_high - ib_low)*256/255)
  let below = floor(ideal) - 2
  let above = floor(ideal) + 2
  echo "testmode run i_a $&ia"
  echo "testmode run i_b_low $&ib_low"
  echo "testmode run i_b_high $&ib_high"
  echo "testmode run code_below $&below"
  echo "testmode run code_above $&above"
  echo "testmode run vlogic $&logic_v"
  set code_below = "$&below"
  set code_above = "$&above"
  alterparam high = 0

  * Edge 2 loads the code, edge 3 samples its first decision and edge 4 its second; read after edge 4.
  let rest = $code_below
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam c$bit = $&level
  end
  reset
  save decision
  tran 5n 0.96u 0 1n
  meas tran level find v(decision) at=0.95u
  echo "testmode run decision_below $&level"

  let rest = $code_above
  foreach bit 0 1 2 3 4 5 6 7
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam c$bit = $&level
  end
  reset
  save decision
  tran 5n 0.96u 0 1n
  meas tran level find v(decision) at=0.95u
  echo "testmode run decision_above $&level"
end
.endc
.end
