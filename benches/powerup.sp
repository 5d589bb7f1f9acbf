* tustempsar signal path: wait after power-up until I_B at code 0xE8 lies within 0.5 LSB of its operating point
.csparam logic_v={vlogic}

* SUPPLIES
* Both rails come up from zero in 1 us, written in 5 ns pieces as in the start-up deck. The dc values are the
* rails in range, for the operating points that the transient is read against.
vavdd avdd 0 dc {vdd} pwl(0 0 5n {0.005*vdd} 10n {0.010*vdd} 15n {0.015*vdd} 20n {0.020*vdd} 25n {0.025*vdd} 30n {0.030*vdd} 35n {0.035*vdd} 40n {0.040*vdd}
+ 45n {0.045*vdd} 50n {0.050*vdd} 55n {0.055*vdd} 60n {0.060*vdd} 65n {0.065*vdd} 70n {0.070*vdd} 75n {0.075*vdd} 80n {0.080*vdd}
+ 85n {0.085*vdd} 90n {0.090*vdd} 95n {0.095*vdd} 100n {0.100*vdd} 105n {0.105*vdd} 110n {0.110*vdd} 115n {0.115*vdd} 120n {0.120*vdd}
+ 125n {0.125*vdd} 130n {0.130*vdd} 135n {0.135*vdd} 140n {0.140*vdd} 145n {0.145*vdd} 150n {0.150*vdd} 155n {0.155*vdd} 160n {0.160*vdd}
+ 165n {0.165*vdd} 170n {0.170*vdd} 175n {0.175*vdd} 180n {0.180*vdd} 185n {0.185*vdd} 190n {0.190*vdd} 195n {0.195*vdd} 200n {0.200*vdd}
+ 205n {0.205*vdd} 210n {0.210*vdd} 215n {0.215*vdd} 220n {0.220*vdd} 225n {0.225*vdd} 230n {0.230*vdd} 235n {0.235*vdd} 240n {0.240*vdd}
+ 245n {0.245*vdd} 250n {0.250*vdd} 255n {0.255*vdd} 260n {0.260*vdd} 265n {0.265*vdd} 270n {0.270*vdd} 275n {0.275*vdd} 280n {0.280*vdd}
+ 285n {0.285*vdd} 290n {0.290*vdd} 295n {0.295*vdd} 300n {0.300*vdd} 305n {0.305*vdd} 310n {0.310*vdd} 315n {0.315*vdd} 320n {0.320*vdd}
+ 325n {0.325*vdd} 330n {0.330*vdd} 335n {0.335*vdd} 340n {0.340*vdd} 345n {0.345*vdd} 350n {0.350*vdd} 355n {0.355*vdd} 360n {0.360*vdd}
+ 365n {0.365*vdd} 370n {0.370*vdd} 375n {0.375*vdd} 380n {0.380*vdd} 385n {0.385*vdd} 390n {0.390*vdd} 395n {0.395*vdd} 400n {0.400*vdd}
+ 405n {0.405*vdd} 410n {0.410*vdd} 415n {0.415*vdd} 420n {0.420*vdd} 425n {0.425*vdd} 430n {0.430*vdd} 435n {0.435*vdd} 440n {0.440*vdd}
+ 445n {0.445*vdd} 450n {0.450*vdd} 455n {0.455*vdd} 460n {0.460*vdd} 465n {0.465*vdd} 470n {0.470*vdd} 475n {0.475*vdd} 480n {0.480*vdd}
+ 485n {0.485*vdd} 490n {0.490*vdd} 495n {0.495*vdd} 500n {0.500*vdd} 505n {0.505*vdd} 510n {0.510*vdd} 515n {0.515*vdd} 520n {0.520*vdd}
+ 525n {0.525*vdd} 530n {0.530*vdd} 535n {0.535*vdd} 540n {0.540*vdd} 545n {0.545*vdd} 550n {0.550*vdd} 555n {0.555*vdd} 560n {0.560*vdd}
+ 565n {0.565*vdd} 570n {0.570*vdd} 575n {0.575*vdd} 580n {0.580*vdd} 585n {0.585*vdd} 590n {0.590*vdd} 595n {0.595*vdd} 600n {0.600*vdd}
+ 605n {0.605*vdd} 610n {0.610*vdd} 615n {0.615*vdd} 620n {0.620*vdd} 625n {0.625*vdd} 630n {0.630*vdd} 635n {0.635*vdd} 640n {0.640*vdd}
+ 645n {0.645*vdd} 650n {0.650*vdd} 655n {0.655*vdd} 660n {0.660*vdd} 665n {0.665*vdd} 670n {0.670*vdd} 675n {0.675*vdd} 680n {0.680*vdd}
+ 685n {0.685*vdd} 690n {0.690*vdd} 695n {0.695*vdd} 700n {0.700*vdd} 705n {0.705*vdd} 710n {0.710*vdd} 715n {0.715*vdd} 720n {0.720*vdd}
+ 725n {0.725*vdd} 730n {0.730*vdd} 735n {0.735*vdd} 740n {0.740*vdd} 745n {0.745*vdd} 750n {0.750*vdd} 755n {0.755*vdd} 760n {0.760*vdd}
+ 765n {0.765*vdd} 770n {0.770*vdd} 775n {0.775*vdd} 780n {0.780*vdd} 785n {0.785*vdd} 790n {0.790*vdd} 795n {0.795*vdd} 800n {0.800*vdd}
+ 805n {0.805*vdd} 810n {0.810*vdd} 815n {0.815*vdd} 820n {0.820*vdd} 825n {0.825*vdd} 830n {0.830*vdd} 835n {0.835*vdd} 840n {0.840*vdd}
+ 845n {0.845*vdd} 850n {0.850*vdd} 855n {0.855*vdd} 860n {0.860*vdd} 865n {0.865*vdd} 870n {0.870*vdd} 875n {0.875*vdd} 880n {0.880*vdd}
+ 885n {0.885*vdd} 890n {0.890*vdd} 895n {0.895*vdd} 900n {0.900*vdd} 905n {0.905*vdd} 910n {0.910*vdd} 915n {0.915*vdd} 920n {0.920*vdd}
+ 925n {0.925*vdd} 930n {0.930*vdd} 935n {0.935*vdd} 940n {0.940*vdd} 945n {0.945*vdd} 950n {0.950*vdd} 955n {0.955*vdd} 960n {0.960*vdd}
+ 965n {0.965*vdd} 970n {0.970*vdd} 975n {0.975*vdd} 980n {0.980*vdd} 985n {0.985*vdd} 990n {0.990*vdd} 995n {0.995*vdd} 1u {vdd})
vdvdd dvdd 0 dc {vlogic} pwl(0 0 5n {0.005*vlogic} 10n {0.010*vlogic} 15n {0.015*vlogic} 20n {0.020*vlogic} 25n {0.025*vlogic} 30n {0.030*vlogic} 35n {0.035*vlogic} 40n {0.040*vlogic}
+ 45n {0.045*vlogic} 50n {0.050*vlogic} 55n {0.055*vlogic} 60n {0.060*vlogic} 65n {0.065*vlogic} 70n {0.070*vlogic} 75n {0.075*vlogic} 80n {0.080*vlogic}
+ 85n {0.085*vlogic} 90n {0.090*vlogic} 95n {0.095*vlogic} 100n {0.100*vlogic} 105n {0.105*vlogic} 110n {0.110*vlogic} 115n {0.115*vlogic} 120n {0.120*vlogic}
+ 125n {0.125*vlogic} 130n {0.130*vlogic} 135n {0.135*vlogic} 140n {0.140*vlogic} 145n {0.145*vlogic} 150n {0.150*vlogic} 155n {0.155*vlogic} 160n {0.160*vlogic}
+ 165n {0.165*vlogic} 170n {0.170*vlogic} 175n {0.175*vlogic} 180n {0.180*vlogic} 185n {0.185*vlogic} 190n {0.190*vlogic} 195n {0.195*vlogic} 200n {0.200*vlogic}
+ 205n {0.205*vlogic} 210n {0.210*vlogic} 215n {0.215*vlogic} 220n {0.220*vlogic} 225n {0.225*vlogic} 230n {0.230*vlogic} 235n {0.235*vlogic} 240n {0.240*vlogic}
+ 245n {0.245*vlogic} 250n {0.250*vlogic} 255n {0.255*vlogic} 260n {0.260*vlogic} 265n {0.265*vlogic} 270n {0.270*vlogic} 275n {0.275*vlogic} 280n {0.280*vlogic}
+ 285n {0.285*vlogic} 290n {0.290*vlogic} 295n {0.295*vlogic} 300n {0.300*vlogic} 305n {0.305*vlogic} 310n {0.310*vlogic} 315n {0.315*vlogic} 320n {0.320*vlogic}
+ 325n {0.325*vlogic} 330n {0.330*vlogic} 335n {0.335*vlogic} 340n {0.340*vlogic} 345n {0.345*vlogic} 350n {0.350*vlogic} 355n {0.355*vlogic} 360n {0.360*vlogic}
+ 365n {0.365*vlogic} 370n {0.370*vlogic} 375n {0.375*vlogic} 380n {0.380*vlogic} 385n {0.385*vlogic} 390n {0.390*vlogic} 395n {0.395*vlogic} 400n {0.400*vlogic}
+ 405n {0.405*vlogic} 410n {0.410*vlogic} 415n {0.415*vlogic} 420n {0.420*vlogic} 425n {0.425*vlogic} 430n {0.430*vlogic} 435n {0.435*vlogic} 440n {0.440*vlogic}
+ 445n {0.445*vlogic} 450n {0.450*vlogic} 455n {0.455*vlogic} 460n {0.460*vlogic} 465n {0.465*vlogic} 470n {0.470*vlogic} 475n {0.475*vlogic} 480n {0.480*vlogic}
+ 485n {0.485*vlogic} 490n {0.490*vlogic} 495n {0.495*vlogic} 500n {0.500*vlogic} 505n {0.505*vlogic} 510n {0.510*vlogic} 515n {0.515*vlogic} 520n {0.520*vlogic}
+ 525n {0.525*vlogic} 530n {0.530*vlogic} 535n {0.535*vlogic} 540n {0.540*vlogic} 545n {0.545*vlogic} 550n {0.550*vlogic} 555n {0.555*vlogic} 560n {0.560*vlogic}
+ 565n {0.565*vlogic} 570n {0.570*vlogic} 575n {0.575*vlogic} 580n {0.580*vlogic} 585n {0.585*vlogic} 590n {0.590*vlogic} 595n {0.595*vlogic} 600n {0.600*vlogic}
+ 605n {0.605*vlogic} 610n {0.610*vlogic} 615n {0.615*vlogic} 620n {0.620*vlogic} 625n {0.625*vlogic} 630n {0.630*vlogic} 635n {0.635*vlogic} 640n {0.640*vlogic}
+ 645n {0.645*vlogic} 650n {0.650*vlogic} 655n {0.655*vlogic} 660n {0.660*vlogic} 665n {0.665*vlogic} 670n {0.670*vlogic} 675n {0.675*vlogic} 680n {0.680*vlogic}
+ 685n {0.685*vlogic} 690n {0.690*vlogic} 695n {0.695*vlogic} 700n {0.700*vlogic} 705n {0.705*vlogic} 710n {0.710*vlogic} 715n {0.715*vlogic} 720n {0.720*vlogic}
+ 725n {0.725*vlogic} 730n {0.730*vlogic} 735n {0.735*vlogic} 740n {0.740*vlogic} 745n {0.745*vlogic} 750n {0.750*vlogic} 755n {0.755*vlogic} 760n {0.760*vlogic}
+ 765n {0.765*vlogic} 770n {0.770*vlogic} 775n {0.775*vlogic} 780n {0.780*vlogic} 785n {0.785*vlogic} 790n {0.790*vlogic} 795n {0.795*vlogic} 800n {0.800*vlogic}
+ 805n {0.805*vlogic} 810n {0.810*vlogic} 815n {0.815*vlogic} 820n {0.820*vlogic} 825n {0.825*vlogic} 830n {0.830*vlogic} 835n {0.835*vlogic} 840n {0.840*vlogic}
+ 845n {0.845*vlogic} 850n {0.850*vlogic} 855n {0.855*vlogic} 860n {0.860*vlogic} 865n {0.865*vlogic} 870n {0.870*vlogic} 875n {0.875*vlogic} 880n {0.880*vlogic}
+ 885n {0.885*vlogic} 890n {0.890*vlogic} 895n {0.895*vlogic} 900n {0.900*vlogic} 905n {0.905*vlogic} 910n {0.910*vlogic} 915n {0.915*vlogic} 920n {0.920*vlogic}
+ 925n {0.925*vlogic} 930n {0.930*vlogic} 935n {0.935*vlogic} 940n {0.940*vlogic} 945n {0.945*vlogic} 950n {0.950*vlogic} 955n {0.955*vlogic} 960n {0.960*vlogic}
+ 965n {0.965*vlogic} 970n {0.970*vlogic} 975n {0.975*vlogic} 980n {0.980*vlogic} 985n {0.985*vlogic} 990n {0.990*vlogic} 995n {0.995*vlogic} 1u {vlogic})
vvss vss 0 0

* SIGNAL PATH
xcore avdd vss ina ref bias bipolar_core
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref d7 d6 d5 d4 d3 d2 d1 d0 db7 db6 db5 db4 db3 db2 db1 db0 inb bias current_dac
xcomparator avdd vss dvdd ina inb phi bias comparison current_comparator
cdecision comparison 0 5f

* PHI LOW, CODE 0xE8 THROUGH THE LEVEL SHIFTERS
* The comparator sits in reset. 0xE8 turns on units of both DAC halves, so I_B waits for the split stage that
* drives the LSB half as well as for the core. The code lines follow dvdd up.
vphi phi_logic 0 0
xshiftphi avdd dvdd vss phi_logic phi phib level_shifter
vtrial7 trial_source_7 0 dc {vlogic} pwl(0 0 1u {vlogic})
vtrial6 trial_source_6 0 dc {vlogic} pwl(0 0 1u {vlogic})
vtrial5 trial_source_5 0 dc {vlogic} pwl(0 0 1u {vlogic})
vtrial4 trial_source_4 0 dc {0} pwl(0 0 1u {0})
vtrial3 trial_source_3 0 dc {vlogic} pwl(0 0 1u {vlogic})
vtrial2 trial_source_2 0 dc {0} pwl(0 0 1u {0})
vtrial1 trial_source_1 0 dc {0} pwl(0 0 1u {0})
vtrial0 trial_source_0 0 dc {0} pwl(0 0 1u {0})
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

.probe i(xcomparator:5)
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-11

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0; it is set here as in the other decks, after
* each circuit that the deck sources.

* OPERATING POINTS WITH THE RAILS IN RANGE
* One LSB is 1/255 of the span of I_B between codes 0x00 and 0xFF; 0xE8 is the point the transient is read against.
* Each operating point starts from the node voltages at the end of a path in temperature at its code, which
* benches/two_pass.py writes into circuit_code_N.cir, because the gmin and source steps lose some of these
* points (design-failure note on the start-up fix's operating points). ngspice lowercases the paths it sources.
source circuit_code_0.cir
alterparam npn13g2 selft=0
reset
foreach bit 7 6 5 4 3 2 1 0
  alter vtrial$bit dc=0
end
op
source circuit_code_255.cir
alterparam npn13g2 selft=0
reset
foreach bit 7 6 5 4 3 2 1 0
  alter vtrial$bit dc=$&logic_v
end
op
source circuit_code_232.cir
alterparam npn13g2 selft=0
reset
op
let lsb = (op2.xcomparator:b#branch - op1.xcomparator:b#branch)/255

* POWER-UP FROM ZERO
* The deck's own circuit again, which has no nodesets: with uic every node starts at zero, as on the chip.
source circuit_plain.cir
alterparam npn13g2 selft=0
reset
tran 100n 300u uic
let error_lsb = abs(xcomparator:b#branch - op3.xcomparator:b#branch)/op3.lsb
let final_lsb = error_lsb[length(error_lsb)-1]
meas tran enter_half when error_lsb=0.5 fall=last
meas tran enter_one when error_lsb=1 fall=last
let valid = (enter_half - 1u)/1u
let valid_one = (enter_one - 1u)/1u
let lsb_na = op3.lsb*1e9

* A wait is printed only when I_B ends the run within 0.1 LSB of the operating point.
if final_lsb < 0.1
  echo "valid_us = $&valid"
  echo "within_one_lsb_us = $&valid_one"
  echo "final_error_lsb = $&final_lsb"
  echo "lsb_na = $&lsb_na"
else
  echo "powerup: I_B ends $&final_lsb LSB from its operating point"
end
.endc
.end
