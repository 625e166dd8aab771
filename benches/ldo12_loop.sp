ldo12 loop gain broken between VOUT and SENSE
* ----------------------------------------------------------------------------
* ldo12_loop.sp    Loop gain, crossover and phase margin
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

* Load
iload   vout vss {iload}
cload   vout vss {max(cload, 1e-18)}

* Break with 1 TH, not 1 kH, since the pass device shows megaohms at no load
* and the break must stay open against them from 0.1 Hz.
lbreak  vout sense 1e12
cinject inject sense 1
vinject inject vss dc 0 ac 1

.control
ac dec 100 0.1 10g
let loop    = -v(vout) / v(sense)
let loop_db = db(loop)

* Start a positive-feedback loop at -180 degrees, not +180, so that its
* margin reads negative.
let phase = cph(loop) * 180 / pi
let phase = phase - 360 * (phase[0] gt 90)

meas ac gain_db   find loop_db at=1
meas ac ugf_hz    when loop_db=0 cross=1
meas ac ugf_phase find phase at=ugf_hz
let pm_deg = 180 + ugf_phase
echo pm_deg = $&pm_deg
.endc
.end
