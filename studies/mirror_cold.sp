* bandgap mirror and cascode at the slow and cold crossing
* ----------------------------------------------------------------------------
* mirror_cold.sp    mirror VSG and cascode VSD,sat at ss and ff, -40 C
* ----------------------------------------------------------------------------
* The devices are the record's bandgap.mirror and bandgap.cascode. VSG is
* read where the drain current crosses each current at VSD 0.3 V for the
* mirror and 1 V for the cascode, and gm/ID from VSG at 1 % either side.
.control
set celsius = ( -40 -40 125 27 )
setcs library = cornerMOShv.lib
let index = 0
foreach corner ss ff ss tt
  let index = index + 1
  circbyline * mirror and cascode at mos_$corner
  circbyline .lib $library mos_$corner
  circbyline vgm gm 0 0
  circbyline vdm dm 0 -0.3
  circbyline xm dm gm 0 0 sg13_hv_pmos w=85u l=10u ng=17
  circbyline vgc gc 0 0
  circbyline vdc dc 0 -1.0
  circbyline xc dc gc 0 0 sg13_hv_pmos w=15u l=1u ng=3
  circbyline .end
  set temp = $celsius[$&index]
  echo case = $corner $celsius[$&index]
  foreach current 1.5e-6 2e-6 2.5e-6
    let low = $current / 1.01
    let high = $current * 1.01
    dc vgm -0.3 -1.6 -0.5m
    meas dc vm find v(gm) when i(vdm)=$current
    meas dc vm_low find v(gm) when i(vdm)=$&low
    meas dc vm_high find v(gm) when i(vdm)=$&high
    let vsg = -vm
    let mirror_gm_id = ln(1.0201) / (vm_low - vm_high)
    set vsg_text = "$&vsg"
    set gm_id_text = "$&mirror_gm_id"
    dc vgc -0.3 -1.6 -0.5m
    meas dc vc_low find v(gc) when i(vdc)=$&low
    meas dc vc_high find v(gc) when i(vdc)=$&high
    let cascode_gm_id = ln(1.0201) / (vc_low - vc_high)
    let vdsat = 2 / cascode_gm_id
    echo current_a = $current
    echo mirror_vsg_v = $vsg_text
    echo mirror_gm_id = $gm_id_text
    echo cascode_vdsat_v = $&vdsat
  end
  destroy all
  remcirc
end
.endc
.end
