* ----------------------------------------------------------------------------
* thermal_output.sp    1.2 V behind a noisy resistor
* ----------------------------------------------------------------------------

.param noise_resistance = 1meg

.subckt ldo12 vin vss en vout sense

* Source and its resistor
vset    set vss 1.2
rnoise  set vout {noise_resistance}

* Nets that the benches' nodesets name, each held by 1 TOhm
rvref     vref vss 1t
rready    ready vss 1t
xbandgap  vss bandgap_nets
.ends

.subckt bandgap_nets vss
rreleased released vss 1t
rstart    start vss 1t
.ends
