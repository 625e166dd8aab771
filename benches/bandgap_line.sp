bandgap VREF line sensitivity over VIN 2.2 V to 2.7 V
* ----------------------------------------------------------------------------
* bandgap_line.sp    VREF change over the VIN range
* ----------------------------------------------------------------------------

xdut        vin vss en vref ibias_amplifier ibias_paths ready bandgap

* Start the operating point from a released start-up and VREF in place,
* because ngspice's stepping from zero can reach the bandgap's other states.
.nodeset v(vref)=0.6 v(xdut.released)={vdd} v(xdut.start)=0
vss         vss 0 0
vin         vin vss {vdd}
ven         en vin 0

* Consumers on their own supply
vload       vload vss {vdd}

* Bias consumers, diode connected
xamplifier  ibias_amplifier ibias_amplifier vload vload sg13_hv_pmos w=20u l=10u ng=4
xpaths      ibias_paths ibias_paths vload vload sg13_hv_pmos w=20u l=10u ng=4

* Error amplifier input gate on VREF, hold device gate on READY
xinput      vload vref vload vload sg13_hv_pmos w=35u l=10u ng=7
xhold       vload ready vload vload sg13_hv_pmos w=5u l=0.4u ng=1

.control
dc vin 2.2 2.7 0.05
let last          = length(v(vref)) - 1
let span          = v(vin)[last] - v(vin)[0]
let vref_mv_per_v = abs(v(vref)[last] - v(vref)[0]) / span * 1e3
echo vref_mv_per_v = $&vref_mv_per_v
.endc
.end
