..
   ---------------------------------------------------------------------------
   ldo12.rst    Regulator schematic notes and measured figures
   ---------------------------------------------------------------------------

==================
ldo12 schematic
==================

1 Function
==========

``ldo12`` regulates VOUT to twice the 0.6 V bandgap reference from VIN of
2.2 V to 2.7 V at loads of 0 to 10 mA. ``kaldo generate`` writes its
netlist, build/spice/ldo12.spice, from the sizing record. The netlist is
hierarchical, one subcircuit for each cell of src/cells, and holds kit
devices only. Of its cells only ``bgr_core`` and ``bandgap`` are drawn, so
every row of the regulator runs on this schematic, the bandgap's included.

2 Ports and cells
=================

The top cell has the five ports below.

=====  =========  =====================================================
Port   Direction  Description
=====  =========  =====================================================
VIN    supply     2.2 V to 2.7 V
VSS    ground     the only substrate tie
EN     input      VIN-referred CMOS level, high enables
VOUT   output     1.2 V, 0 to 10 mA, up to 100 pF of added load
SENSE  input      divider top, tied to VOUT at the load
=====  =========  =====================================================

The cells of the hierarchy are listed below with the nets they share.

================  ==========================================================
Cell              Contents
================  ==========================================================
bgr_core          Q1 and Q2 arrays, R0 and R1 strings
bandgap           bgr_core; cascoded mirrors of A, B, R2 and a second gate
                  line; R2; folded-cascode amplifier; start-up pull, its
                  release by four Q1 units on node A; READY; two bias
                  outputs
error_amplifier   pmos pair on diode loads, mirrored stage 2 with cascodes
                  into G, start-up boost
pass_device       sg13_hv_pmos, 285 µm by 0.4 µm in 57 fingers
divider           two strings of 18 rppd units and two dummies
compensation      Cc, one cap_cmim of 60.27 µm sides, top plate on G
output_capacitor  14 cap_cmim of 70 µm sides
transient_path    dip path sinking G, release path lifting G and sinking
                  VOUT
enable            EN inverter, G pull-up with EN low, hold of G until READY
================  ==========================================================

3 Design
========

The bandgap is drawn and signed off as a cell of its own, and its design
is given in "bandgap", section 3. It hands on VREF, two bias currents of a
quarter of its branch current and READY. The error amplifier and the
transient paths each sink their bias current through a diode-connected
pmos and build their own bias lines from it.

Both transient paths rest off. Each has a common-gate input biased at
0.47 µA and a load of 1.5 times its bias, so only a coupled current above
about 0.25 µA switches its output mirror on. The boost of stage 2 and the
dip path clear the release detector, so start-up does not trip the sink on
VOUT. The boost itself waits for READY, so it cannot pull G past the hold
while VIN ramps with EN tied to it.

4 Results on the schematic
==========================

The figures below are the worst of each row in one run of
``signoff run signoff/ldo12.toml --only spec`` on the netlist and benches
of this change, on 2026-12-22, with the corners and conditions of each row.
The stretch rows are printed and gate nothing.

===============================  ============  =============================  ===========  ======
Row                              Worst figure  Condition                      Limit        Result
===============================  ============  =============================  ===========  ======
vout                             1.1989 V to   tt, ss, ff; 2.2 V and 2.7 V;   1.164 V to   met
                                 1.2022 V      0, 100 µA, 10 mA               1.236 V
line_regulation                  2.51 mV/V     ff, 10 mA                      5 mV/V       met
load_regulation                  0.059 mV/mA   ss, 2.2 V                      1 mV/mA      met
phase_margin                     59.5°         ff, 2.7 V, 0 A                 45°          met
quiescent_current                50.6 µA       ff, 2.7 V                      60 µA        met
startup_time                     16.9 µs       ss, 2.7 V, 10 mA; 9 of 12      10 µs        missed
                                               runs above 10 µs
phase_margin_load_capacitance    50.6°         ff, 2.7 V, 0 A, 100 pF         45°          met
startup_load_capacitance         25 µs         ff, 0 A, 100 pF: VOUT not      10 µs        missed
                                               settled in the window
release_peak                     2.687 V       ff, 10 mA to 0                 1.32 V       missed
ramp_peak                        2.699 V       ff, 1 µs ramp                  1.32 V       missed
ramp_settling                    15 µs         tt, 1 µs ramp: not settled     10 µs        missed
startup_mismatch                 11.2 µs to    tt, 10 mA, 30 samples          10 µs        missed
                                 25 µs
undershoot, stretch              477 mV        ss                             120 mV       missed
psrr_1mhz, stretch               +1.2 dB       ff, 10 mA                      −20 dB       missed
powerdown_current, stretch       17.9 nA       ss                             100 nA       met
vout_spread, stretch             0.0224        tt, σ/mean of 30 samples       0.0067       missed
undershoot, 100 pF, stretch      527 mV        ss                             120 mV       missed
overshoot, 100 pF, printed       843 mV        tt                             none         printed
===============================  ============  =============================  ===========  ======

The start-up rows miss mainly at zero load and at ss with 2.7 V. In the
start-up runs looked at while building, VREF overshot after the release
and VOUT followed it to about 2.1 V at tt, and at zero load only the
divider brings VOUT back. At 10 mA the start-up takes 8.1 µs to 9.4 µs at
ss 2.2 V and ff, and 11.3 µs to 11.9 µs at tt.

Operating points of the regulator can reach the bandgap's high-current
state or an active start-up pull in ngspice's stepping. The benches with EN
high therefore start from a nodeset of VREF and the released start-up on
the schematic's net names, and the operating-point benches stop at two or
three minutes, so a run that still wanders fails its item.

5 Start-up with amplifier offset
================================

``make study-startup-offset`` now starts the bandgap cell alone, with the
loads of its own benches; its figures are in "bandgap", section 7.2.

6 Predictions against ngspice
=============================

``make predictions`` ran every prediction of the sizer through
``signoff sim`` at the corner and condition that the prediction names, on
the netlist of commit 9763717, before the bandgap became a cell of its
own. It has not been run on this netlist. Fourteen lie within 25 %; the six below do not, and
stand on signoff/pending.

==================  ===============  ===============  ==================
Prediction          Sizer            ngspice          Condition
==================  ===============  ===============  ==================
UGF at 10 mA        58.8 kHz         95.8 kHz         ss, 2.2 V, 100 pF
Undershoot          20 mV            no figure        tt, 2.2 V; the
                                                      step run did not
                                                      finish in 4 min
PSRR at 1 MHz       −2.61 dB         −1.96 dB         ff, 2.7 V, 0 A
3σ VOUT spread      1.96 %           6.71 %           tt, 30 samples
Load regulation     0.026 mV/mA      0.059 mV/mA      ss, 2.2 V
Line regulation     0.012 mV/V       0.100 mV/V       ss, 2.2 V, 0 A
==================  ===============  ===============  ==================

The spread is three times the prediction because the bandgap amplifier's
fold nodes sit near 40 mV, where the sinks work as resistors and the
mismatch of the folded cascodes reaches the current ("ldo12 design
review", row 25). The start-up time at ss, 2.2 V, 10 mA with 100 pF
added is 8.09 µs against the predicted 8.37 µs.
