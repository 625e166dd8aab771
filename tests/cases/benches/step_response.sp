* ----------------------------------------------------------------------------
* step_response.sp    Resistive droop plus a high-passed load current kick
* ----------------------------------------------------------------------------

.param droop          = 2
.param kick           = 20
.param kick_time      = 200n
.param first_time     = 30u
.param first_height   = 0
.param second_time    = 30u
.param second_height  = 0

.subckt ldo12 vin vss en vout sense

* Load current as a voltage, 1 V/A
hcurrent current vss vpass 1

* High-pass of the load current, 1 kOhm
ckick    current kicked {kick_time / 1k}
rkick    kicked vss 1k

* Triangles 1 us wide
vfirst   first vss  pwl(0 0 {first_time} 0 {first_time + 0.5u} {first_height} {first_time + 1u} 0)
vsecond  second vss pwl(0 0 {second_time} 0 {second_time + 0.5u} {second_height} {second_time + 1u} 0)

* Output and its current meter
bout     drive vss v = 1.2 - {droop} * v(current, vss) - {kick} * v(kicked, vss) + v(first, vss) + v(second, vss)
vpass    drive vout 0

* Nets that the benches' nodesets name, each held by 1 TOhm
rvref     vref vss 1t
rready    ready vss 1t
xbandgap  vss bandgap_nets
.ends

.subckt bandgap_nets vss
rreleased released vss 1t
rstart    start vss 1t
.ends
