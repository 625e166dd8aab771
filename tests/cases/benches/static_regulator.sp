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
.ends
