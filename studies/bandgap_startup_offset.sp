* bandgap start-up with a 3 sigma amplifier offset
* ----------------------------------------------------------------------------
* bandgap_startup_offset.sp    Bandgap start-up from EN low, offset forced
* ----------------------------------------------------------------------------

.control
* cases
set cases = ( tt ss_cold ss ff )
set models = ( tt ss ss ff )
set passives = ( typ wcs wcs bcs )
set celsius = ( 27 -40 125 -40 )
set supplies = ( 2.5 2.2 2.2 2.7 )
* A library name typed on a circbyline line arrives lowercased; a setcs value keeps its case.
setcs mos_library = cornerMOShv.lib
setcs res_library = cornerRES.lib
setcs cap_library = cornerCAP.lib
setcs hbt_library = cornerHBT.lib
* Counters live in a plot of their own, since every analysis makes a new current plot.
set curplot = new
set scratch = $curplot

* one circuit per case
let index = 0
foreach case $cases
  setplot $scratch
  let index = index + 1
  set model = $models[$&index]
  set passive = $passives[$&index]
  set supply = $supplies[$&index]
  circbyline * bandgap start-up, $case
  circbyline .lib $mos_library mos_$model
  circbyline .lib $res_library res_$passive
  circbyline .lib $cap_library cap_$passive
  circbyline .lib $hbt_library hbt_$passive
  circbyline .include ../spice/bandgap.spice
  circbyline .option rshunt=1e12
  circbyline xbg vin 0 en vref ibias_amplifier ibias_paths ready bandgap
  circbyline vin vin 0 $supply
  * op and dc take the dc values, EN high; tran starts from the pwl at 0, EN low.
  circbyline ven en 0 dc $supply pwl(0 0 1u 0 1.01u $supply)
  * loads of the bandgap benches, on their own supply
  circbyline vload vload 0 $supply
  circbyline xamplifier ibias_amplifier ibias_amplifier vload vload sg13_hv_pmos w=20u l=10u ng=4
  circbyline xpaths ibias_paths ibias_paths vload vload sg13_hv_pmos w=20u l=10u ng=4
  circbyline xinput vload vref vload vload sg13_hv_pmos w=35u l=10u ng=7
  circbyline xhold vload ready vload vload sg13_hv_pmos w=5u l=0.4u ng=1
  circbyline ioffset_a 0 xbg.a 0
  circbyline ioffset_b 0 xbg.b 0
  circbyline .end
  set temp = $celsius[$&index]

  * calibration at tt, the first case
  * Each bench current moves VREF, on a dc sweep with EN high, as far as a
  * delvto of +0.93 mV (into A) or -0.93 mV (into B) on the A input
  * transistor, a 3 sigma input offset, does.
  if index = 1
    op
    let vref_tt = v(vref)
    set vref_zero = "$&vref_tt"
    alter @n.xbg.xinput_a.nsg13_hv_pmos[delvto] = 0.93m
    op
    let shifted = v(vref)
    set vref_plus = "$&shifted"
    alter @n.xbg.xinput_a.nsg13_hv_pmos[delvto] = -0.93m
    op
    let shifted = v(vref)
    set vref_minus = "$&shifted"
    alter @n.xbg.xinput_a.nsg13_hv_pmos[delvto] = 0
    dc ioffset_a 0 60n 1n
    meas dc current_a when v(vref)=$vref_plus
    set current_into_a = "$&current_a"
    dc ioffset_b 0 60n 1n
    meas dc current_b when v(vref)=$vref_minus
    set current_into_b = "$&current_b"
    let shift_plus = ($vref_plus - $vref_zero) * 1000
    let shift_minus = ($vref_minus - $vref_zero) * 1000
    let current_a_na = $current_into_a * 1e9
    let current_b_na = $current_into_b * 1e9
    echo vref_tt_v = $vref_zero
    echo shift_plus_mv = $&shift_plus
    echo shift_minus_mv = $&shift_minus
    echo current_a_na = $&current_a_na
    echo current_b_na = $&current_b_na
  end

  * +3 sigma into A, then -3 sigma into B
  set into_a = ( $current_into_a 0 )
  set into_b = ( 0 $current_into_b )
  setplot $scratch
  let step = 0
  foreach input a b
    setplot $scratch
    let step = step + 1
    alter ioffset_a dc = $into_a[$&step]
    alter ioffset_b dc = $into_b[$&step]
    tran 10n 10u
    let last = length(v(vref)) - 1
    let final = v(vref)[last]
    let ready_final = v(ready)[last]

    * hung start, whole window after EN
    if (final lt 0.591) or (final gt 0.609) or (ready_final lt $supply / 2)
      let settle_us = 9
      let hung = 1
    else
      let outside = abs(v(vref) - final) - 0.01 * final
      let ready_edge = v(ready) - $supply / 2
      meas tran vref_settled when outside=0 cross=last
      meas tran ready_high when ready_edge=0 cross=last
      let settled = vref_settled
      if ready_high gt settled
        let settled = ready_high
      end
      let settle_us = (settled - 1u) * 1e6
      let hung = 0
    end
    echo case = {$case}_$input
    echo vref_v = $&final
    echo settle_us = $&settle_us
    echo hung = $&hung
  end
end
.endc
.end
