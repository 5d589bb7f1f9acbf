* tustempsar whole converter at one temperature: forced end codes, then one conversion
.include $ROOT/cells/tustempsar.spice
* XSPICE devices cut trtol to 1 unless xtrtol is given; 7 is ngspice's own default.
.options method=gear reltol=1e-4 klu xtrtol=7
.csparam temperature={temperature}
.csparam supply_v={vdd}
.csparam logic_v={vlogic}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* CLOCK AND CONTROLS
* clk idles high, so the comparator sits in reset through the operating point.
* Rising edges at 0.3 us + k*200 ns: edge 1 at 0.3 us, edge 15 at 3.1 us.
vclk clk_source 0 PULSE({vlogic} 0 0.2u 1n 1n 99n 200n)
rclk clk_source clk 1k
vrst rst_source 0 PWL(0 0 0.1u 0 0.101u {vlogic})
rrst rst_source rst_n 1k
vmode mode_source 0 PWL(0 {vlogic} 0.95u {vlogic} 0.951u 0)
rmode mode_source test_mode 1k
vcode code_source 0 PWL(0 0 0.75u 0 0.751u {vlogic})
rcode7 code_source test_code_7 1k
rcode6 code_source test_code_6 1k
rcode5 code_source test_code_5 1k
rcode4 code_source test_code_4 1k
rcode3 code_source test_code_3 1k
rcode2 code_source test_code_2 1k
rcode1 code_source test_code_1 1k
rcode0 code_source test_code_0 1k

* OUTPUT LOADS
cload7 code_7 0 5f
cload6 code_6 0 5f
cload5 code_5 0 5f
cload4 code_4 0 5f
cload3 code_3 0 5f
cload2 code_2 0 5f
cload1 code_1 0 5f
cload0 code_0 0 5f
cloadv valid 0 5f
cloadd decision 0 5f

.probe i(xcomparator:4) i(xcomparator:5)

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0, and their thermal nodes made the operating
* point fail at tt. Self-heating is switched off here as in the schematic, before the first analysis, because
* the co-simulated logic does not survive a reset after a transient.
alterparam npn13g2 selft=0
reset
save vavdd#branch xcomparator:a#branch xcomparator:b#branch code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid

* Edge 2 loads 0x00 and edge 4 loads 0xFF; each is read at the end of the reset phase of its second cycle.
* test_mode falls after edge 4, edge 6 restarts in normal mode and edge 15 writes the code. The supply
* current is averaged over the ten cycles of that conversion.
option temp=$&temperature
tran 5n 3.31u
rusage all

meas tran ia_low find xcomparator:a#branch at=0.795u
meas tran ib_low find xcomparator:b#branch at=0.795u
meas tran ia_high find xcomparator:a#branch at=1.195u
meas tran ib_high find xcomparator:b#branch at=1.195u
meas tran supply avg vavdd#branch from=1.3u to=3.3u

let code = 0
let weight = 128
foreach bit 7 6 5 4 3 2 1 0
  meas tran level find v(code_$bit) at=3.16u
  if level > logic_v/2
    let code = code + weight
  end
  let weight = weight / 2
end
meas tran strobe find v(valid) at=3.16u

echo "convert run i_a_low $&ia_low"
echo "convert run i_b_low $&ib_low"
echo "convert run i_a_high $&ia_high"
echo "convert run i_b_high $&ib_high"
echo "convert run supply_a $&supply"
echo "convert run code $&code"
echo "convert run valid_v $&strobe"
echo "convert run vdd $&supply_v"
.endc
.end
