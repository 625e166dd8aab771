* ----------------------------------------------------------------------------
* static_regulator.sp    Ideal regulator with set line and load terms
* ----------------------------------------------------------------------------

.param level            = 1.2
.param line_slope       = 0
.param droop            = 0
.param quiet_resistance = 50k

.subckt ldo12 vin vss en vout sense

* Quiescent path
rquiet  vin vss {quiet_resistance}

* Output scaled by EN over VIN
bout    drive vss v = v(en, vss) / v(vin, vss) * ({level} + {line_slope} * (v(vin, vss) - 2.5) - {droop} * i(vpass))
vpass   drive vout 0

* Load current drawn from VIN
fpass   vin vss vpass 1

* Nets that the benches' nodesets name, each held by 1 TOhm
rvref     vref vss 1t
rready    ready vss 1t
xbandgap  vss bandgap_nets
.ends

.subckt bandgap_nets vss
rreleased released vss 1t
rstart    start vss 1t
.ends
