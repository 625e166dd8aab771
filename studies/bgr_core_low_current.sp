* bgr_core branch difference at low current
* ----------------------------------------------------------------------------
* bgr_core_low_current.sp    A minus B under equal branch currents
* ----------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../spice/bgr_core.spice

xdut  a b 0 bgr_core
ia    0 feed dc 1u
vsense feed a 0
fb    0 b vsense 1

.control
foreach celsius -40 27 125
  set temp = $celsius
  dc ia 5n 3u 5n
  let millivolts = (v(a) - v(b)) * 1000
  meas dc dead_ua when millivolts=1 cross=1
  meas dc peak_mv max millivolts
  meas dc operating_ua when millivolts=0 cross=last
  let dead = dead_ua * 1e6
  let operating = operating_ua * 1e6
  echo temp_c = $celsius
  echo below_1mv_ua = $&dead
  echo peak_mv = $&peak_mv
  echo operating_ua = $&operating
end
.endc
.end
