* ----------------------------------------------------------------------------
* ramp_follower.sp    VOUT tracking VIN plus a high-passed kick
* ----------------------------------------------------------------------------

.param level      = 1.2
.param kick       = 1
.param kick_time  = 2u

.subckt ldo12 vin vss en vout sense

* VIN as a fraction of its final value
bfraction fraction vss v = v(vin, vss) / {vdd}

* High-pass of the fraction, 1 kOhm
ckick     fraction kicked {kick_time / 1k}
rkick     kicked vss 1k

* Output
bout      vout vss v = {level} * v(fraction, vss) + {kick} * v(kicked, vss)
.ends
