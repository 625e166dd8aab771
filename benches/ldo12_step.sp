ldo12 load step to 10 mA and back, 100 ns edges
* ----------------------------------------------------------------------------
* ldo12_step.sp    Undershoot on the step, overshoot on the release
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

* Step at 1 us, release at 11 us
iload   vout vss pwl(0 {iload} 1u {iload} 1.1u 10m 11u 10m 11.1u {iload})
cload   vout vss {max(cload, 1e-18)}

.control
tran 10n 21u 0 10n
meas tran before_step find v(vout) at=1u
meas tran dip         min  v(vout) from=1u to=11u
meas tran vout_peak   max  v(vout) from=11u to=21u
let final         = v(vout)[length(v(vout)) - 1]
let undershoot_mv = (before_step - dip) * 1e3
let overshoot_mv  = (vout_peak - final) * 1e3
echo undershoot_mv = $&undershoot_mv
echo overshoot_mv = $&overshoot_mv
.endc
.end
