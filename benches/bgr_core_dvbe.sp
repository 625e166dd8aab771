* bgr_core delta VBE against kT/q ln 8
* ----------------------------------------------------------------------------
* bgr_core_dvbe.sp    Equal branch currents, A held equal to B
* ----------------------------------------------------------------------------

xdut  a b vss bgr_core
vss   vss 0 0

* Equal currents into both branches
ia    0 feed dc 2u
vsense feed a 0
fb    0 b vsense 1

* Junction temperature as a node
btemp kelvin 0 v = temper + 273.15

.control
dc ia 0.5u 6u 0.01u
meas dc branch find i(vsense) when v(a)=v(b) cross=last
meas dc va     find v(a) when v(a)=v(b) cross=last
meas dc vq2    find v(xdut.q2_base) when v(a)=v(b) cross=last
meas dc tk     find v(kelvin) at=2u
let vt     = 1.380649e-23 * tk / 1.602176634e-19
let ratio  = (va - vq2) / (vt * ln(8))
let microamps = branch * 1e6
echo dvbe_ratio = $&ratio
echo branch_ua = $&microamps
.endc
.end
