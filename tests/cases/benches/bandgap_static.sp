* ----------------------------------------------------------------------------
* bandgap_static.sp    Ideal bandgap with set line and temperature terms
* ----------------------------------------------------------------------------

.param vref_level         = 0.6
.param line_slope         = 0
.param linear_tc          = 0
.param square_tc          = 0
.param quiet_resistance   = 250k
.param amplifier_current  = 2u
.param paths_current      = 0.5u
.param always_on          = 0

.subckt bandgap vin vss en vref ibias_amplifier ibias_paths ready

* Quiescent path
rquiet      vin vss {quiet_resistance}

* Start-up nets, released with EN
breleased   released vss v = v(vin, vss) * max(v(en, vss) / v(vin, vss), {always_on})
bstart      start vss v = v(vin, vss) - v(released, vss)
bready      ready vss v = v(released, vss)

* Reference current into 600 kOhm with the set temperature terms around 27 C
breference  vss vref i = v(released, vss) / v(vin, vss) * ({vref_level} + {line_slope} * (v(vin, vss) - 2.5)) / 600k
rreference  vref vss 600k tc1={linear_tc} tc2={square_tc}

* Bias outputs sink from the consumers
bamplifier  ibias_amplifier vss i = {amplifier_current} * v(released, vss) / v(vin, vss)
bpaths      ibias_paths vss i = {paths_current} * v(released, vss) / v(vin, vss)
.ends
