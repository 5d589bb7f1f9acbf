* tustempsar headroom: Vds - Vdsat of the signal path's saturated devices at codes 0x00 and 0xFF, -20 and 80 C
.csparam logic_v={vlogic}

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vlogic}
vvss vss 0 0

* SIGNAL PATH
xcore avdd vss ina ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 inb bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
cdecision comparison 0 5f

* CODE AND PHI THROUGH THE LEVEL SHIFTERS
* Phi stays low, so the comparator sits in reset as it does while the DAC settles.
vphi phi_source 0 0
rphi phi_source phi_logic 1k
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter
vtrial7 trial_source_7 0 0
vtrial6 trial_source_6 0 0
vtrial5 trial_source_5 0 0
vtrial4 trial_source_4 0 0
vtrial3 trial_source_3 0 0
vtrial2 trial_source_2 0 0
vtrial1 trial_source_1 0 0
vtrial0 trial_source_0 0 0
rtrial7 trial_source_7 trial_7 1k
rtrial6 trial_source_6 trial_6 1k
rtrial5 trial_source_5 trial_5 1k
rtrial4 trial_source_4 trial_4 1k
rtrial3 trial_source_3 trial_3 1k
rtrial2 trial_source_2 trial_2 1k
rtrial1 trial_source_1 trial_1 1k
rtrial0 trial_source_0 trial_0 1k
xshift7 avdd dvdd vss trial_7 d7 db7 level_shifter
xshift6 avdd dvdd vss trial_6 d6 db6 level_shifter
xshift5 avdd dvdd vss trial_5 d5 db5 level_shifter
xshift4 avdd dvdd vss trial_4 d4 db4 level_shifter
xshift3 avdd dvdd vss trial_3 d3 db3 level_shifter
xshift2 avdd dvdd vss trial_2 d2 db2 level_shifter
xshift1 avdd dvdd vss trial_1 d1 db1 level_shifter
xshift0 avdd dvdd vss trial_0 d0 db0 level_shifter

.options method=gear rshunt=1e12 gmin=1e-11 gminfactor=3

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0; it is set here as in the whole-circuit decks.
* Each operating point is the last point of a DC sweep of the temperature in 20 steps from 27 C, so that it
* follows the circuit's own path from the point found at room temperature, from the nodesets of a path of the
* bench's own (benches/headroom.py runs the deck once for each code with them); the margins are
* read from the devices' state at that last point. The sweep's end lies half a step beyond the temperature, as
* ngspice's rounding drops a last point that lands on the end (27 to -20 C stopped at -17.65 C). Gmin steps by a
* factor of 3, as in the trim deck.
alterparam npn13g2 selft=0
reset

foreach code 0 255
  let bit_v = $code/255*logic_v
  foreach bit 7 6 5 4 3 2 1 0
    alter vtrial$bit dc=$&bit_v
  end

  foreach temperature -20 80
    option temp=$temperature
    let step = ($temperature - 27)/20
    let end = $temperature + step/2
    dc temp 27 $&end $&step

* MARGINS

    destroy all
  end
end
.endc
.end
