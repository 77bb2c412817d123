* header of a case run: seed, temperature, supply and the typical resistor and capacitor corner
.option seed=1 klu
.temp 27
.param vdd=3.3
.include "/nokit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice"
