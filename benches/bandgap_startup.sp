bandgap start-up from EN low to VREF within 1 % and READY high
* ----------------------------------------------------------------------------
* bandgap_startup.sp    EN edge at 1 us to VREF settled and READY high
* ----------------------------------------------------------------------------

* ngspice stopped one run in thirty on a time step too small in a core
* npn13G2 at the release; a tighter relative tolerance runs it through.
.options reltol=1e-4

xdut        vin vss en vref ibias_amplifier ibias_paths ready bandgap
vss         vss 0 0
vin         vin vss {vdd}
ven         en vss pwl(0 0 1u 0 1.01u {vdd})

* Consumers on their own supply
vload       vload vss {vdd}

* Bias consumers, diode connected
xamplifier  ibias_amplifier ibias_amplifier vload vload sg13_hv_pmos w=20u l=10u ng=4
xpaths      ibias_paths ibias_paths vload vload sg13_hv_pmos w=20u l=10u ng=4

* Error amplifier input gate on VREF, hold device gate on READY
xinput      vload vref vload vload sg13_hv_pmos w=35u l=10u ng=7
xhold       vload ready vload vload sg13_hv_pmos w=5u l=0.4u ng=1

* Steps of at most 20 ns keep one run of the bandgap netlist within its
* 15 s at one core.
.control
tran 20n 11u 0 20n
meas tran vref_peak max v(vref) from=1u to=11u
let last         = length(v(vref)) - 1
let final        = v(vref)[last]
let ready_margin = v(ready)[last] - v(vin)[last] / 2

* Hung start, whole window after the edge: READY low at the end, or VREF
* where VOUT = 2 VREF would miss its 3 % row
if (ready_margin le 0) or (final lt 0.582) or (final gt 0.618)
  let settle_us = 10
else
  let outside = abs(v(vref) - final) - 0.01 * final
  let high    = v(ready) - v(vin) / 2
  meas tran vref_inside when outside=0 cross=last
  meas tran ready_rise  when high=0 cross=last
  let later     = vref_inside + (ready_rise - vref_inside) * (ready_rise gt vref_inside)
  let settle_us = (later - 1u) * 1e6
end
echo settle_us = $&settle_us
.endc
.end
