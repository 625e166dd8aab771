ldo12 power-down current with EN low
* ----------------------------------------------------------------------------
* ldo12_pd.sp    VIN current with the regulator disabled
* ----------------------------------------------------------------------------

.param iload = 0
.param cload = 0

xdut    vin vss en vout sense ldo12
vss     vss 0 0
vin     vin vss {vdd}
ven     en vss 0
vsense  sense vout 0

* Load conductance, none at zero load
gload   vout vss vout vss {iload / 1.2}
cload   vout vss {max(cload, 1e-18)}

.control
op
let ipd_na = -i(vin) * 1e9
echo ipd_na = $&ipd_na
.endc
.end
