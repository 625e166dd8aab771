ldo12 supply rejection at 1 MHz
* ----------------------------------------------------------------------------
* ldo12_psrr.sp    VOUT over VIN ripple, AC 1 on VIN
* ----------------------------------------------------------------------------

.param iload = 0
.param cload = 0

xdut    vin vss en vout sense ldo12

* Start the operating point from a released start-up, READY at VIN and
* VREF in place, because ngspice's stepping from zero can reach the
* bandgap's high-current state or its start-up pull, and take minutes there.
.nodeset v(xdut.vref)=0.6 v(xdut.xbandgap.released)={vdd} v(xdut.xbandgap.start)=0 v(xdut.ready)={vdd}
vss     vss 0 0
vin     vin vss dc {vdd} ac 1
ven     en vin 0
vsense  sense vout 0

* Load
iload   vout vss {iload}
cload   vout vss {max(cload, 1e-18)}

.control
ac dec 10 100k 10meg
let ripple_db = db(v(vout) / v(vin))
meas ac psrr_1meg_db find ripple_db at=1meg
.endc
.end
