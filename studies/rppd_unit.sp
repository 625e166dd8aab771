* rppd unit resistance at three corners
* ----------------------------------------------------------------------------
* rppd_unit.sp    one rppd unit at typ, wcs and bcs
* ----------------------------------------------------------------------------

.control
* corner temperatures
set celsius = ( 27 125 -40 )
* A library name typed on a circbyline line arrives lowercased; a setcs value keeps its case.
setcs library = cornerRES.lib

* one circuit per corner
* Each res section defines rppd again, so every corner gets a small circuit of its own.
let index = 0
foreach corner typ wcs bcs
  let index = index + 1
  circbyline * rppd unit at res_$corner
  circbyline .lib $library res_$corner
  circbyline vunit unit 0 0.1
  circbyline xunit unit 0 0 rppd w=0.5u l=20u
  circbyline .end
  set temp = $celsius[$&index]
  op
  let ohm = -0.1 / vunit#branch
  echo rppd_{$corner}_ohm = $&ohm
end
.endc
.end
