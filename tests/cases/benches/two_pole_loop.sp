* ----------------------------------------------------------------------------
* two_pole_loop.sp    Ideal two-pole loop around a 0.6 V reference
* ----------------------------------------------------------------------------

.param loop_gain      = 1000
.param output_pole    = 1k
.param amplifier_pole = 1meg
.param loop_sign      = 1
.param full_turn      = 6.283185307179586

.subckt ldo12 vin vss en vout sense

* Divider from SENSE
rtop        sense feedback 100k
rbottom     feedback vss 100k
vreference  reference vss 0.6

* Amplifier, gain 100, pole through 1 kOhm
eamplifier  amplified vss reference feedback {100 * loop_sign}
rslow       amplified slowed 1k
cslow       slowed vss {1 / (full_turn * 1k * amplifier_pole)}

* Output stage into 100 pF, gain 2 loop_gain / 100
gpass       vss vout slowed vss {2 * loop_gain * full_turn * output_pole * 100p / 100}
routput     vout vss {1 / (full_turn * output_pole * 100p)}
coutput     vout vss 100p

* Nets that the benches' nodesets name, each held by 1 TOhm
rvref     vref vss 1t
rready    ready vss 1t
xbandgap  vss bandgap_nets
.ends

.subckt bandgap_nets vss
rreleased released vss 1t
rstart    start vss 1t
.ends
