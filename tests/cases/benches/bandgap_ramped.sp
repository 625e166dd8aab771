* ----------------------------------------------------------------------------
* bandgap_ramped.sp    Straight-line VREF and READY on a VIN ramp
* ----------------------------------------------------------------------------

.param initial_level      = 0
.param final_level        = 0.6
.param rise_start         = 1u
.param rise_end           = 3u
.param triangle_time      = 100u
.param triangle_height    = 0
.param ready_time         = 4u
.param first_pulse_start  = 100u
.param first_pulse_end    = 101u
.param second_pulse_start = 102u
.param second_pulse_end   = 103u
.param ready_resistance   = 1

.subckt bandgap vin vss en vref ibias_amplifier ibias_paths ready

* VREF: a straight rise from the initial to the final level, and a
* triangle 1 us wide
vrise       rise vss     pwl(0 {initial_level} {rise_start} {initial_level} {rise_end} {final_level})
vtriangle   triangle vss pwl(0 0 {triangle_time} 0 {triangle_time + 0.5u} {triangle_height} {triangle_time + 1u} 0)
bvref       vref vss v = v(rise, vss) + v(triangle, vss)

* READY: VIN switched on for good at the set time and during two pulses,
* over 2 ns edges with their half-way points on a time step, through a
* resistance that leaves READY undriven when huge
vswitch     switch vss pwl(0 0 {ready_time - 1n} 0 {ready_time} 0.5 {ready_time + 1n} 1)
vfirst      first vss  pwl(0 0 {first_pulse_start - 1n} 0 {first_pulse_start} 0.5 {first_pulse_start + 1n} 1 {first_pulse_end - 1n} 1 {first_pulse_end} 0.5 {first_pulse_end + 1n} 0)
vsecond     second vss pwl(0 0 {second_pulse_start - 1n} 0 {second_pulse_start} 0.5 {second_pulse_start + 1n} 1 {second_pulse_end - 1n} 1 {second_pulse_end} 0.5 {second_pulse_end + 1n} 0)
bdrive      drive vss v = v(vin, vss) * (v(switch, vss) + v(first, vss) + v(second, vss))
rready      drive ready {ready_resistance}

* Bias outputs sink from the consumers in proportion to VIN
bamplifier  ibias_amplifier vss i = 2u * v(vin, vss) / {vdd}
bpaths      ibias_paths vss i = 0.5u * v(vin, vss) / {vdd}
.ends
