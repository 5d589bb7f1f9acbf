* rppd thermal noise: one unit of the mirrors' reference resistor against 4kT/R
.csparam temperature={temperature}

* RESISTOR, FED FROM A CURRENT
xresistor top 0 0 rppd w=0.5u l=40u b=15
ifeed 0 top dc 1u ac 1

.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=$&temperature
op
let resistance = v(top)/1u
echo "rppd op resistance $&resistance"
noise v(top) ifeed dec 10 1k 1meg
setplot noise1
wrdata rppd.txt inoise_spectrum
.endc
.end
