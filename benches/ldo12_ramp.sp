ldo12 VIN ramp from zero with EN tied to VIN
* ----------------------------------------------------------------------------
* ldo12_ramp.sp    VOUT peak and settling after a VIN ramp
* ----------------------------------------------------------------------------

.param iload = 0
.param cload = 0
.param ramp  = 1u
.csparam ramp_time = {ramp}

xdut    vin vss en vout sense ldo12
vss     vss 0 0
vin     vin vss pwl(0 0 {ramp} {vdd})
ven     en vin 0
vsense  sense vout 0

* Load conductance, none at zero load
gload   vout vss vout vss {iload / 1.2}
cload   vout vss {max(cload, 1e-18)}

.control
let window = ramp_time + 15u
tran 20n $&window 0 20n uic
meas tran vout_peak max v(vout)
let final = v(vout)[length(v(vout)) - 1]

* Hung start, whole window after the ramp
if (final lt 1.164) or (final gt 1.236)
  let settle_us = 15
else
  let outside = abs(v(vout) - final) - 0.02 * final
  meas tran last_outside when outside=0 cross=last

  * Clamp at zero, since VOUT regulates before a slow ramp ends.
  let after     = last_outside - ramp_time
  let settle_us = after * (after gt 0) * 1e6
end
echo settle_us = $&settle_us
.endc
.end
