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

* Nets that the benches' nodesets name, each held by 1 TOhm
rvref     vref vss 1t
rready    ready vss 1t
xbandgap  vss bandgap_nets
.ends

.subckt bandgap_nets vss
rreleased released vss 1t
rstart    start vss 1t
.ends
