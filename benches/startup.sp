* bipolar_core start-up after 1 us and 100 us supply ramps

* SUPPLIES
* The 1 us ramp is written in 5 ns pieces. Each corner is a breakpoint, which keeps the steps at 5 ns while the
* rail comes up and the cold HBTs turn on, where 20 ns steps stop on 'timestep too small' with the loads in place.
Vfast avdd_fast 0 pwl(0 0
+ 5n {0.005*vdd} 10n {0.01*vdd} 15n {0.015*vdd} 20n {0.02*vdd} 25n {0.025*vdd} 30n {0.03*vdd} 35n {0.035*vdd} 40n {0.04*vdd}
+ 45n {0.045*vdd} 50n {0.05*vdd} 55n {0.055*vdd} 60n {0.06*vdd} 65n {0.065*vdd} 70n {0.07*vdd} 75n {0.075*vdd} 80n {0.08*vdd}
+ 85n {0.085*vdd} 90n {0.09*vdd} 95n {0.095*vdd} 100n {0.1*vdd} 105n {0.105*vdd} 110n {0.11*vdd} 115n {0.115*vdd} 120n {0.12*vdd}
+ 125n {0.125*vdd} 130n {0.13*vdd} 135n {0.135*vdd} 140n {0.14*vdd} 145n {0.145*vdd} 150n {0.15*vdd} 155n {0.155*vdd} 160n {0.16*vdd}
+ 165n {0.165*vdd} 170n {0.17*vdd} 175n {0.175*vdd} 180n {0.18*vdd} 185n {0.185*vdd} 190n {0.19*vdd} 195n {0.195*vdd} 200n {0.2*vdd}
+ 205n {0.205*vdd} 210n {0.21*vdd} 215n {0.215*vdd} 220n {0.22*vdd} 225n {0.225*vdd} 230n {0.23*vdd} 235n {0.235*vdd} 240n {0.24*vdd}
+ 245n {0.245*vdd} 250n {0.25*vdd} 255n {0.255*vdd} 260n {0.26*vdd} 265n {0.265*vdd} 270n {0.27*vdd} 275n {0.275*vdd} 280n {0.28*vdd}
+ 285n {0.285*vdd} 290n {0.29*vdd} 295n {0.295*vdd} 300n {0.3*vdd} 305n {0.305*vdd} 310n {0.31*vdd} 315n {0.315*vdd} 320n {0.32*vdd}
+ 325n {0.325*vdd} 330n {0.33*vdd} 335n {0.335*vdd} 340n {0.34*vdd} 345n {0.345*vdd} 350n {0.35*vdd} 355n {0.355*vdd} 360n {0.36*vdd}
+ 365n {0.365*vdd} 370n {0.37*vdd} 375n {0.375*vdd} 380n {0.38*vdd} 385n {0.385*vdd} 390n {0.39*vdd} 395n {0.395*vdd} 400n {0.4*vdd}
+ 405n {0.405*vdd} 410n {0.41*vdd} 415n {0.415*vdd} 420n {0.42*vdd} 425n {0.425*vdd} 430n {0.43*vdd} 435n {0.435*vdd} 440n {0.44*vdd}
+ 445n {0.445*vdd} 450n {0.45*vdd} 455n {0.455*vdd} 460n {0.46*vdd} 465n {0.465*vdd} 470n {0.47*vdd} 475n {0.475*vdd} 480n {0.48*vdd}
+ 485n {0.485*vdd} 490n {0.49*vdd} 495n {0.495*vdd} 500n {0.5*vdd} 505n {0.505*vdd} 510n {0.51*vdd} 515n {0.515*vdd} 520n {0.52*vdd}
+ 525n {0.525*vdd} 530n {0.53*vdd} 535n {0.535*vdd} 540n {0.54*vdd} 545n {0.545*vdd} 550n {0.55*vdd} 555n {0.555*vdd} 560n {0.56*vdd}
+ 565n {0.565*vdd} 570n {0.57*vdd} 575n {0.575*vdd} 580n {0.58*vdd} 585n {0.585*vdd} 590n {0.59*vdd} 595n {0.595*vdd} 600n {0.6*vdd}
+ 605n {0.605*vdd} 610n {0.61*vdd} 615n {0.615*vdd} 620n {0.62*vdd} 625n {0.625*vdd} 630n {0.63*vdd} 635n {0.635*vdd} 640n {0.64*vdd}
+ 645n {0.645*vdd} 650n {0.65*vdd} 655n {0.655*vdd} 660n {0.66*vdd} 665n {0.665*vdd} 670n {0.67*vdd} 675n {0.675*vdd} 680n {0.68*vdd}
+ 685n {0.685*vdd} 690n {0.69*vdd} 695n {0.695*vdd} 700n {0.7*vdd} 705n {0.705*vdd} 710n {0.71*vdd} 715n {0.715*vdd} 720n {0.72*vdd}
+ 725n {0.725*vdd} 730n {0.73*vdd} 735n {0.735*vdd} 740n {0.74*vdd} 745n {0.745*vdd} 750n {0.75*vdd} 755n {0.755*vdd} 760n {0.76*vdd}
+ 765n {0.765*vdd} 770n {0.77*vdd} 775n {0.775*vdd} 780n {0.78*vdd} 785n {0.785*vdd} 790n {0.79*vdd} 795n {0.795*vdd} 800n {0.8*vdd}
+ 805n {0.805*vdd} 810n {0.81*vdd} 815n {0.815*vdd} 820n {0.82*vdd} 825n {0.825*vdd} 830n {0.83*vdd} 835n {0.835*vdd} 840n {0.84*vdd}
+ 845n {0.845*vdd} 850n {0.85*vdd} 855n {0.855*vdd} 860n {0.86*vdd} 865n {0.865*vdd} 870n {0.87*vdd} 875n {0.875*vdd} 880n {0.88*vdd}
+ 885n {0.885*vdd} 890n {0.89*vdd} 895n {0.895*vdd} 900n {0.9*vdd} 905n {0.905*vdd} 910n {0.91*vdd} 915n {0.915*vdd} 920n {0.92*vdd}
+ 925n {0.925*vdd} 930n {0.93*vdd} 935n {0.935*vdd} 940n {0.94*vdd} 945n {0.945*vdd} 950n {0.95*vdd} 955n {0.955*vdd} 960n {0.96*vdd}
+ 965n {0.965*vdd} 970n {0.97*vdd} 975n {0.975*vdd} 980n {0.98*vdd} 985n {0.985*vdd} 990n {0.99*vdd} 995n {0.995*vdd}
+ 1u {vdd})
Vslow avdd_slow 0 pwl(0 0 100u {vdd})
Vref avdd_ref 0 pwl(0 0 100n {vdd})

* CORES
Xfast avdd_fast 0 ptat_fast ref_fast bias_fast bipolar_core
Xslow avdd_slow 0 ptat_slow ref_slow bias_slow bipolar_core
Xref avdd_ref 0 ptat_ref ref_ref bias_ref bipolar_core

* FORCED START OF THE REFERENCE
* The reference's supply comes up in 100 ns, then bench pulses pull its PMOS mirror and cascode gates down
* for 2 us, so the reference runs whatever its own start-up does.
Ikick_mirror xref.pg2 0 pwl(0 0 100n 0 110n 2u 2.1u 2u 2.11u 0)
Ikick_cascode xref.pcg 0 pwl(0 0 100n 0 110n 2u 2.1u 2u 2.11u 0)

* NEXT STAGES
* Each core drives what follows it in the converter, from its own ramping rail: the comparator's A input in
* reset (phi held low through its level shifter), the interface mirrors and behind dacref the DAC at code 0x80,
* and the bias pins of both. The code lines sit on the rail or on ground as the level shifters would hold them.
.subckt next_stages avdd dvdd vss ptat ref bias
xmirrors avdd vss ref dacref interface_mirrors
xdac avdd vss dacref avdd vss vss vss vss vss vss vss vss avdd avdd avdd avdd avdd avdd avdd inb bias current_dac
xcomparator avdd vss dvdd ptat inb phi bias decision current_comparator
xshiftphi avdd dvdd vss vss phi phib level_shifter
cdecision decision vss 5f
.ends
Vdvdd dvdd 0 {vlogic}
Xnext_fast avdd_fast dvdd 0 ptat_fast ref_fast bias_fast next_stages
Xnext_slow avdd_slow dvdd 0 ptat_slow ref_slow bias_slow next_stages
Xnext_ref avdd_ref dvdd 0 ptat_ref ref_ref bias_ref next_stages

.probe i(xfast:3) i(xslow:3) i(xref:3)
.options method=gear reltol=1e-4

.control
set num_threads=1

* The extracted core's HBTs come without the schematic's selft=0, and a cold thermal node stalls the 100 us
* ramp with NaN. Self-heating is switched off as in the schematic, before the first analysis.
alterparam npn13g2 selft=0
reset

* Every core starts from zero: with uic, no operating point is solved at zero supply.
tran 20n 160u uic
let i_fast = -xfast:ptat#branch
let i_slow = -xslow:ptat#branch
let i_ref = -xref:ptat#branch

* FINAL VALUES
* Each ramped core settles against its own I_PTAT at the end of the run, 159 us after the 1 us ramp and 60 us
* after the 100 us ramp. A core that never starts would settle against its own zero, so its final value is held
* separately against the force-started reference core.
let final_fast = i_fast[length(i_fast)-1]
let final_slow = i_slow[length(i_slow)-1]
let final_ref = i_ref[length(i_ref)-1]
let start_error = 100*max(abs(final_fast/final_ref - 1), abs(final_slow/final_ref - 1))
let error_fast = abs(i_fast/final_fast - 1)
let error_slow = abs(i_slow/final_slow - 1)

* SETTLING, LAST ENTRY INTO THE 1 % BAND OF THE CORE'S OWN FINAL VALUE
meas tran enter_fast when error_fast=0.01 fall=last
meas tran enter_slow when error_slow=0.01 fall=last
let settle_fast = max((enter_fast - 1u)/1u, 0)
let settle_slow = max((enter_slow - 100u)/1u, 0)
let settle = max(settle_fast, settle_slow)
let final_ptat_ua = final_ref/1u
echo "ptat_final_ua = $&final_ptat_ua"
echo "final_error_pct = $&start_error"
echo "settle_us = $&settle"
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
.endc
.end
