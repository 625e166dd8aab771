* ----------------------------------------------------------------------------
* enabled_rc.sp    RC rise after EN with two late excursions
* ----------------------------------------------------------------------------

.param final_level    = 1.2
.param time_constant  = 1u
.param first_time     = 10u
.param first_height   = 0
.param second_time    = 16u
.param second_height  = 0

.subckt ldo12 vin vss en vout sense

* Target follows EN, then a 1 kOhm RC
btarget  target vss v = {final_level} * v(en, vss) / v(vin, vss)
rsettle  target settled 1k
csettle  settled vss {time_constant / 1k}

* Triangles 1 us wide
vfirst   first vss  pwl(0 0 {first_time} 0 {first_time + 0.5u} {first_height} {first_time + 1u} 0)
vsecond  second vss pwl(0 0 {second_time} 0 {second_time + 0.5u} {second_height} {second_time + 1u} 0)

* Output as their sum
bout     vout vss v = v(settled, vss) + v(first, vss) + v(second, vss)
.ends
