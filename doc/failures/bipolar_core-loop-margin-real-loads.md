# bipolar_core: loop margin below 55 degrees

## What failed
The extracted core gave 49.7 deg of phase margin at fast in the CTAT loop, and 53.0 deg in the PTAT loop, with
the real loads as with the diode loads (`signoff sim signoff/tustempsar.toml loop --corner fast --samples 0`,
commit 86e3524 with the new loads). That meets the specification's 45 deg but not the 55 deg that we design to.
Doubling the collector current for the start-up doubled the PTAT loop's crossover. With CD1 and CD3 unchanged
the schematic gave 60.0 deg at fast (CTAT) and 63.6 deg at tt (PTAT), about 10 deg above what the extracted
wiring leaves.

## Cause
Both loops cross over too close to the poles at the base and collector nodes, which the drawn wiring lowers.

## Fix
CD1 grew from 28 x 28 um to 45 x 45 um (2.6 times the area for twice the collector current), and CD3 from
14 x 14 um to 20 x 20 um. At commit baf2432 the schematic gives 73.2 deg at fast (`--schematic`) and the extracted core 70.5 deg at slow, 68.3 deg
at tt and 63.5 deg at fast, the CTAT loop being the lower at tt and fast.
