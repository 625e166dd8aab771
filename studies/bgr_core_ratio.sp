* bgr_core resistor ratio for a level reference
* ----------------------------------------------------------------------------
* bgr_core_ratio.sp    VBE and delta VBE every 5 C, and R1/R0
* ----------------------------------------------------------------------------

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../spice/bgr_core.spice

xdut  a b 0 bgr_core
ia    0 feed dc 2u
vsense feed a 0
fb    0 b vsense 1

.control
* The bandgap_temp grid of -40 C to 125 C in 5 C steps, and 27 C for the
* branch current at room temperature.
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  set temp = $celsius
  dc ia 0.5u 6u 0.005u
  meas dc branch find i(vsense) when v(a)=v(b) cross=last
  meas dc va find v(a) when v(a)=v(b) cross=last
  meas dc vq2 find v(xdut.q2_base) when v(a)=v(b) cross=last
  let dvbe = va - vq2
  let microamps = branch * 1e6
  echo temp_c = $celsius
  echo branch_ua = $&microamps
  echo vbe_v = $&va
  echo dvbe_v = $&dvbe
  if $celsius = -40
    set cold_vbe = "$&va"
    set cold_dvbe = "$&dvbe"
  end
  if $celsius = 125
    set hot_vbe = "$&va"
    set hot_dvbe = "$&dvbe"
  end
end
let ratio = ($cold_vbe - $hot_vbe) / ($hot_dvbe - $cold_dvbe)
echo r1_over_r0 = $&ratio
.endc
.end
