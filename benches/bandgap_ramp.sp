bandgap start-up on a VIN ramp from zero with EN tied to VIN
* ----------------------------------------------------------------------------
* bandgap_ramp.sp    VREF settling and READY on a VIN ramp
* ----------------------------------------------------------------------------

* The ramp crosses the release that the start-up bench crosses, where
* ngspice stopped one run in thirty on a time step too small in a core
* npn13G2, so it runs at the same tighter relative tolerance.
.options reltol=1e-4

.param ramp = 1u
.csparam ramp_time = {ramp}

xdut        vin vss en vref ibias_amplifier ibias_paths ready bandgap
vss         vss 0 0
vin         vin vss pwl(0 0 {ramp} {vdd})
ven         en vin 0

* Bias consumers, diode connected, on VIN
xamplifier  ibias_amplifier ibias_amplifier vin vin sg13_hv_pmos w=20u l=10u ng=4
xpaths      ibias_paths ibias_paths vin vin sg13_hv_pmos w=20u l=10u ng=4

* Error amplifier input gate on VREF, hold device gate on READY
xinput      vin vref vin vin sg13_hv_pmos w=35u l=10u ng=7
xhold       vin ready vin vin sg13_hv_pmos w=5u l=0.4u ng=1

* A slow ramp takes steps of up to a five-hundredth of its length, since the
* cell follows VIN there; at a two-hundredth ngspice stopped on a time step
* too small in the replica's npn13G2 at the release.
.control
let window  = ramp_time + 10u
let longest = 20n + (ramp_time / 500 - 20n) * (ramp_time gt 10u)
tran 20n $&window 0 $&longest uic
let last  = length(v(vref)) - 1
let final = v(vref)[last]

* A start that hangs ends near 0 V, whose fifth would hide an early READY,
* so the fifth is then taken of the nominal 0.6 V.
let settled = (final ge 0.582) and (final le 0.618)
let level   = final * settled + 0.6 * (1 - settled)

* READY early: the time with VIN above 1 V, READY above VIN/2 and VREF
* below a fifth of its level. Each margin is taken as linear within
* a step, so each step adds the part of it where all three are positive.
let steps   = length(time) - 1
let spans   = time[1,steps] - time[0,steps - 1]
let low     = 0 * spans
let high    = 0 * spans + 1
let margin_vin   = v(vin) - 1
let margin_ready = v(ready) - v(vin) / 2
let margin_vref  = 0.2 * level - v(vref)
foreach name margin_vin margin_ready margin_vref
  let margin  = $name
  let before  = margin[0,steps - 1]
  let after   = margin[1,steps]
  let apart   = before - after
  let cut     = before / (apart + (apart eq 0))
  let rising  = (before le 0) * (after gt 0)
  let falling = (before gt 0) * (after le 0)
  let start   = rising * cut + (before le 0) * (after le 0)
  let finish  = (after gt 0) + falling * cut
  let low     = low + (start - low) * (start gt low)
  let high    = high + (finish - high) * (finish lt high)
end
let share          = (high - low) * (high gt low)
let ready_early_us = mean(share * spans) * steps * 1e6

* Hung start, whole window after the ramp: READY low at the end, or VREF
* where VOUT = 2 VREF would miss its 3 % row
let ready_margin = v(ready)[last] - v(vin)[last] / 2
if (ready_margin le 0) or (settled eq 0)
  let settle_us = 10
else
  let outside    = abs(v(vref) - final) - 0.01 * final
  let ready_high = v(ready) - v(vin) / 2
  meas tran vref_inside when outside=0 cross=last

  * READY that never fell below VIN/2 has no rise to wait for.
  if vecmin(ready_high[1,last]) le 0
    meas tran ready_rise when ready_high=0 cross=last
  else
    let ready_rise = 0
  end
  let later     = vref_inside + (ready_rise - vref_inside) * (ready_rise gt vref_inside)
  let past      = later - ramp_time
  let settle_us = past * (past gt 0) * 1e6
end
echo settle_us = $&settle_us
echo ready_early_us = $&ready_early_us
.endc
.end
