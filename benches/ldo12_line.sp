ldo12 line regulation over VIN 2.2 V to 2.7 V
* ----------------------------------------------------------------------------
* ldo12_line.sp    VOUT change over the VIN range
* ----------------------------------------------------------------------------

.param iload = 0
.param cload = 0

xdut    vin vss en vout sense ldo12

* Start the operating point from a released start-up, READY at the
* sweep's first VIN and VREF in place, because ngspice's stepping from zero
* can reach the bandgap's high-current state or its start-up pull, and take
* minutes there.
.nodeset v(xdut.vref)=0.6 v(xdut.xbandgap.released)=2.2 v(xdut.xbandgap.start)=0 v(xdut.ready)=2.2
vss     vss 0 0
vin     vin vss {vdd}
ven     en vin 0
vsense  sense vout 0

* Load
iload   vout vss {iload}
cload   vout vss {max(cload, 1e-18)}

.control
dc vin 2.2 2.7 0.01
let last         = length(v(vout)) - 1
let span         = v(vin)[last] - v(vin)[0]
let reg_mv_per_v = abs(v(vout)[last] - v(vout)[0]) / span * 1e3
echo reg_mv_per_v = $&reg_mv_per_v
.endc
.end
