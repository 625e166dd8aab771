ldo12 output voltage and quiescent current at the load current
* ----------------------------------------------------------------------------
* ldo12_dc.sp    Operating point at an ideal current load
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

* Load and its meter
vload   vout load 0
iload   load vss {iload}
cload   vout vss {max(cload, 1e-18)}

.control
op
let vout  = v(vout)
let iq_ua = (-i(vin) - i(vload)) * 1e6
echo vout = $&vout
echo iq_ua = $&iq_ua
.endc
.end
