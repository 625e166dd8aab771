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
VOUT   output     1.2 V, 0 to 10 mA, no added load capacitance; with
                  100 pF added, VOUT keeps oscillating at zero load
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

The bandgap is drawn and checked as a cell of its own, and its design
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

The figures below are the worst of each row in the run of ``signoff run
signoff/ldo12.toml`` on the netlist of commit ee18956, six cores of the
development machine, with the corners and conditions of each row. The CI
run of commit 1dbddbf on a clean clone, two cores, gave the same figures,
and its signoff stage took 1641 s. The bandgap inside is the schematic
of the bandgap cell ("bandgap"). The stretch rows are printed and gate
nothing.

===============================  ============  =============================  ===========  ======
Row                              Worst figure  Condition                      Limit        Result
===============================  ============  =============================  ===========  ======
vout                             1.1951 V to   tt, ss, ff; 2.2 V and 2.7 V;   1.164 V to   met
                                 1.2069 V      0, 100 µA, 10 mA               1.236 V
line_regulation                  1.80 mV/V     ff, 10 mA                      5 mV/V       met
load_regulation                  0.056 mV/mA   ss, 2.2 V                      1 mV/mA      met
phase_margin                     58.5°         ff, 2.7 V, 0 A                 45°          met
quiescent_current                55.4 µA       ff, 2.7 V                      60 µA        met
startup_time                     12.8 µs       ss, 2.2 V, 0 A; 7 of 12 runs   10 µs        missed
                                               above 10 µs
phase_margin_load_capacitance    49.3°         ff, 2.7 V, 0 A, 100 pF         45°          met
startup_load_capacitance         25 µs         ff, 0 A, 100 pF: VOUT          10 µs        missed
                                               oscillates and never settles;
                                               9 of 12 runs above 10 µs
release_peak                     2.527 V       ff, 100 pF, 10 mA to 0         1.32 V       missed
ramp_peak                        2.288 V       ff, 100 pF, 50 µs ramp         1.32 V       missed
ramp_settling                    15 µs         tt, 1 µs ramp: not settled;    10 µs        missed
                                               11 of 12 runs above 10 µs
startup_mismatch                 9.81 µs to    tt, 10 mA, 30 samples; 19      10 µs        missed
                                 10.20 µs      above 10 µs
undershoot, stretch              474 mV        ss                             120 mV       missed
psrr_1mhz, stretch               +4.9 dB       ff, 10 mA                      −20 dB       missed
powerdown_current, stretch       18.6 nA       ss                             100 nA       met
vout_spread, stretch             0.0091        tt, 30 samples                 0.0067       missed
undershoot, 100 pF, stretch      1056 mV       ss                             120 mV       missed
overshoot, 100 pF, printed       902 mV        tt                             none         printed
===============================  ============  =============================  ===========  ======

With 100 pF added, VOUT does not return to regulation at zero load, after
the start-up or after a release from 10 mA to 0.

The CI run of commit 3b30a73 gave every row the same status, with the
start-up at up to 12.94 µs, the start-up over mismatch at 9.98 µs to
10.27 µs with 29 samples above 10 µs, and vout_spread at 0.0077.

The start-up rows miss mainly at zero load and at ss. With 10 mA the
start-up takes 8.1 µs to 11.7 µs over the corners, and at zero load
9.8 µs to 12.8 µs. The bandgap alone starts in 2.3 µs to 3.4 µs on its
extraction ("bandgap", section 7.1).

Operating points of the regulator can reach the bandgap's other states
or an active start-up pull in ngspice's stepping. The benches with EN high
therefore start from nodesets of VREF, the released start-up and READY on
the schematic's net names, with ``released`` and READY at VIN, and the operating-point benches stop at two or
three minutes, so a run that still wanders fails its item.

4.1 On a VIN ramp
-----------------

The bandgap now holds READY low on a VIN ramp until its core conducts
("bandgap", section 3.4). ``signoff sim signoff/ldo12.toml ramp
--schematic --samples 0`` on the netlist and options of commit 3b30a73
gave the figures below, the VOUT peak and the settling after the ramp, at
each corner's own VIN, without and with 100 pF added.

======  ==========  ====================  ====================
Corner  Ramp        Peak, V               Settling, µs
======  ==========  ====================  ====================
tt      1 µs        2.143, 2.235          10.42, 15
tt      50 µs       1.795, 1.808          0.355, 0.473
ss      1 µs        2.045, 2.117          11.94, 15
ss      50 µs       1.641, 1.657          0.864, 1.073
ff      1 µs        2.312, 2.422          9.14, 15
ff      50 µs       1.835, 1.847          0, 0
======  ==========  ====================  ====================

Every peak is above 1.32 V and five settling runs are above 10 µs,
against every peak and 11 of 12 settling runs before. In the run at ff
with the 1 µs ramp and 100 pF, the hold keeps G at VIN and VOUT below
0.15 V through the ramp, READY rises at 1.7 µs with VREF at 0.64 V, and
2.5 µs later the error amplifier pulls G from 2.66 V to 1.82 V within
0.5 µs and VOUT overshoots to 2.42 V. That is the large-signal start-up of
the gate drive, which its second design replaces.

5 Start-up with amplifier offset
================================

``make study-startup-offset`` now starts the bandgap cell alone, with the
loads of its own benches; its figures are in "bandgap", section 7.2.

6 Predictions against ngspice
=============================

``make predictions`` ran every prediction of the sizer through ``signoff
sim`` on the netlist of commit ce88efb, at the corner and condition that
the prediction names. Fourteen lie within 25 %. The six below do not, and
stand on signoff/pending.

==================  ===============  ===============  ==================
Prediction          Sizer            ngspice          Condition
==================  ===============  ===============  ==================
UGF at 10 mA        58.8 kHz         100.6 kHz        ss, 2.2 V, 100 pF
Start-up time       7.70 µs          11.89 µs         ss, 2.2 V, 10 mA,
                                                      100 pF
Undershoot          20 mV            376.8 mV         tt, 2.2 V
PSRR at 1 MHz       −2.61 dB         +1.58 dB         ff, 2.7 V, 0 A
Load regulation     0.026 mV/mA      0.056 mV/mA      ss, 2.2 V
Line regulation     0.012 mV/V       1.337 mV/V       ss, 2.2 V, 0 A
==================  ===============  ===============  ==================

The 3σ VOUT spread, 1.96 % in the sizer, came to 2.30 % over 30 samples
at tt and 2.5 V, within 25 %.

The undershoot prediction is a floor that gives the transient path its
full current from the start of the edge ("ldo12 equation sizer",
section 4). The start-up prediction counts 2.25 µs for the bandgap, where
the bandgap's extraction takes 2.79 µs at ss and 2.2 V ("bandgap",
section 7.1).
