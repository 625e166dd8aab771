ldo12 start-up from EN low to VOUT settled within 2 %
* ----------------------------------------------------------------------------
* ldo12_startup.sp    EN edge at 1 us to VOUT settled
* ----------------------------------------------------------------------------

.param iload = 0
.param cload = 0

xdut    vin vss en vout sense ldo12
vss     vss 0 0
vin     vin vss {vdd}
ven     en vss pwl(0 0 1u 0 1.01u {vdd})
vsense  sense vout 0

* Load with a conductance of iload/1.2 V, none at zero load, since an ideal
* sink has no operating point while the pass device is off.
gload   vout vss vout vss {iload / 1.2}
cload   vout vss {max(cload, 1e-18)}

.control
tran 20n 26u 0 20n
let final = v(vout)[length(v(vout)) - 1]

* Hung start, whole window
if (final lt 1.164) or (final gt 1.236)
  let settle_us = 25
else
  let outside = abs(v(vout) - final) - 0.02 * final
  meas tran last_outside when outside=0 cross=last
  let settle_us = (last_outside - 1u) * 1e6
end
echo settle_us = $&settle_us
.endc
.end
