bandgap VREF over -40 C to 125 C, box method
* ----------------------------------------------------------------------------
* bandgap_temp.sp    Temperature coefficient over VREF at 27 C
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

* The sweep sets the temperature of each point over the corner's .temp.
* Steps of 5 C keep the sweep short, so VREF at 27 C is read between the
* 25 C and 30 C points.
.control
dc temp -40 125 5
meas dc vref_room find v(vref) at=27
meas dc vref_max  max v(vref)
meas dc vref_min  min v(vref)
let last           = length(v(vref)) - 1
let vref_cold      = v(vref)[0]
let vref_hot       = v(vref)[last]
let vref_ppm_per_k = (vref_max - vref_min) / vref_room / 165 * 1e6
echo vref_cold = $&vref_cold
echo vref_hot = $&vref_hot
echo vref_ppm_per_k = $&vref_ppm_per_k
.endc
.end
