* ----------------------------------------------------------------------------
* supply_filter.sp    VIN ripple through an RC low-pass
* ----------------------------------------------------------------------------

.param filter_time = 1.6u

.subckt ldo12 vin vss en vout sense

* Ripple filter, 1 kOhm
rfilter vin ripple 1k
cfilter ripple vss {filter_time / 1k}

* Output at 1.2 V plus the filtered ripple
bout    vout vss v = 1.2 + v(ripple, vss) - {vdd}
.ends
