* ----------------------------------------------------------------------------
* bandgap_enabled_rc.sp    RC rise after EN with a READY threshold
* ----------------------------------------------------------------------------

.param final_level      = 0.6
.param time_constant    = 0.5u
.param ready_fraction   = 0.5
.param ready_always     = 0
.param kick             = 0
.param kick_time        = 1u
.param first_time       = 20u
.param first_height     = 0
.param second_time      = 20u
.param second_height    = 0

.subckt bandgap vin vss en vref ibias_amplifier ibias_paths ready

* Target follows EN, then a 1 kOhm RC
bfraction   fraction vss v = v(en, vss) / v(vin, vss)
btarget     target vss v = {final_level} * v(fraction, vss)
rsettle     target settled 1k
csettle     settled vss {time_constant / 1k}

* Decaying kick, a high-pass of EN through 1 kOhm
ckick       fraction kicked {kick_time / 1k}
rkick       kicked vss 1k

* Triangles 1 us wide
vfirst      first vss  pwl(0 0 {first_time} 0 {first_time + 0.5u} {first_height} {first_time + 1u} 0)
vsecond     second vss pwl(0 0 {second_time} 0 {second_time + 0.5u} {second_height} {second_time + 1u} 0)

* Output as their sum
bout        vref vss v = v(settled, vss) + {kick} * v(kicked, vss) + v(first, vss) + v(second, vss)

* READY crosses VIN/2 where the RC passes its fraction of the final level,
* with a slope gentle enough to cross over many time steps, or stays at VIN
* with ready_always.
bready      ready vss v = max(min(max(v(vin, vss) / 2 + 10 * (v(settled, vss) - {ready_fraction * final_level}), 0), v(vin, vss)), {ready_always} * v(vin, vss))

* Bias outputs sink from the consumers
bamplifier  ibias_amplifier vss i = 2u * v(fraction, vss)
bpaths      ibias_paths vss i = 0.5u * v(fraction, vss)
.ends
