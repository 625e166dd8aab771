bandgap VREF, supply current and bias outputs with EN high
* ----------------------------------------------------------------------------
* bandgap_dc.sp    Operating point into the consumers' loads
* ----------------------------------------------------------------------------

xdut        vin vss en vref ibias_amplifier ibias_paths ready bandgap

* Start the operating point from a released start-up and VREF in place,
* because ngspice's stepping from zero can reach the bandgap's other states.
.nodeset v(vref)=0.6 v(xdut.released)={vdd} v(xdut.start)=0
vss         vss 0 0
vin         vin vss {vdd}
ven         en vin 0

* Consumers on their own supply, so that i(vin) is the bandgap's alone
vload       vload vss {vdd}

* Bias consumers, diode connected behind their current meters
vamplifier  vload amplifier_source 0
xamplifier  ibias_amplifier ibias_amplifier amplifier_source amplifier_source sg13_hv_pmos w=20u l=10u ng=4
vpaths      vload paths_source 0
xpaths      ibias_paths ibias_paths paths_source paths_source sg13_hv_pmos w=20u l=10u ng=4

* Error amplifier input gate on VREF, hold device gate on READY
xinput      vload vref vload vload sg13_hv_pmos w=35u l=10u ng=7
xhold       vload ready vload vload sg13_hv_pmos w=5u l=0.4u ng=1

.control
op
let vref               = v(vref)
let iq_ua              = -i(vin) * 1e6
let ibias_amplifier_ua = i(vamplifier) * 1e6
let ibias_paths_ua     = i(vpaths) * 1e6
echo vref = $&vref
echo iq_ua = $&iq_ua
echo ibias_amplifier_ua = $&ibias_amplifier_ua
echo ibias_paths_ua = $&ibias_paths_ua
.endc
.end
