ldo12 load regulation over ILOAD 0 to 10 mA
* ----------------------------------------------------------------------------
* ldo12_load.sp    VOUT change over the load range
* ----------------------------------------------------------------------------

.param iload = 0
.param cload = 0

xdut    vin vss en vout sense ldo12

* Start the operating point from a released start-up, READY at VIN and
* VREF in place, because ngspice's stepping from zero can reach the
* bandgap's high-current state or its start-up pull, and take minutes there.
.nodeset v(xdut.vref)=0.6 v(xdut.xbandgap.released)={vdd} v(xdut.xbandgap.start)=0 v(xdut.ready)={vdd}
vss     vss 0 0
vin     vin vss {vdd}
ven     en vin 0
vsense  sense vout 0

* Swept load and its meter
vload   vout load 0
iload   load vss {iload}
cload   vout vss {max(cload, 1e-18)}

.control
dc iload 0 10m 0.1m
let last          = length(v(vout)) - 1
let span          = i(vload)[last] - i(vload)[0]
let reg_mv_per_ma = abs(v(vout)[0] - v(vout)[last]) / span
echo reg_mv_per_ma = $&reg_mv_per_ma
.endc
.end
