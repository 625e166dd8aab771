* ----------------------------------------------------------------------------
* thermal_output.sp    1.2 V behind a noisy resistor
* ----------------------------------------------------------------------------

.param noise_resistance = 1meg

.subckt ldo12 vin vss en vout sense

* Source and its resistor
vset    set vss 1.2
rnoise  set vout {noise_resistance}
.ends
