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
devices only. No cell is drawn yet apart from ``bgr_core``, so every row of
the regulator runs on this schematic.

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
bandgap           cascoded mirrors of A, B and R2; R2; folded-cascode
                  amplifier; bias lines BIAS, CASCODE, CASCODE_N; start-up
                  pull, its release by four Q1 units on node A; READY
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

The bandgap amplifier is a folded cascode, because the mirror gate line
sits at VIN − 0.75 V, above the output range of a pmos pair on an nmos
mirror. The folded cascodes take node A as their gate. With a separate
bias line instead, the cascode gate rose with the current, the pair lost
its drain voltage and the bandgap held a second operating point near VIN
on R2, which ngspice's source stepping found at ss.

The start-up branch pulls the mirror gate line down through two
diode-connected mirror copies while the core is not released, so the core
starts near twice its operating current instead of slewing past it. The
release node is driven up by a pmos mirror of the replica's collector
current and down by an nmos copy of the bias line; a leakage keeper holds
it low at zero current.

Both transient paths rest off. Each has a common-gate input biased at
0.47 µA and a load of 1.5 times its bias, so only a coupled current above
about 0.25 µA switches its output mirror on. The boost of stage 2 and the
dip path clear the release detector, so start-up does not trip the sink on
VOUT.

4 Results on the schematic
==========================

The figures below are from ``signoff run signoff/ldo12.toml --only spec``
on this netlist, runs of 2026-12-22 stopped before their end, and from
one ngspice run for each start-up case of the prototype netlist, which the
generated netlist reproduces in its DC figures to the last digit.

==================================  ==============  ================  ========
Figure                              Value           Condition         Limit
==================================  ==============  ================  ========
VOUT                                1.1985 V to     tt, ss, ff;       1.164 V
                                    1.2099 V        2.2 V and 2.7 V;  to 1.236
                                                    0 to 10 mA        V
Quiescent current                   37.7 µA to      tt, ss, ff        60 µA
                                    49.7 µA
Line regulation                     0.78 mV/V to    tt, ss, ff        5 mV/V
                                    2.65 mV/V
Load regulation                     0.010 mV/mA to  tt, ss, ff        1 mV/mA
                                    0.050 mV/mA
Phase margin                        62.9° to 78.8°  tt and ss runs    45°
                                                    that converged
Start-up, 10 mA                     13.7 µs tt,     prototype runs    10 µs
                                    9.2 µs ff,
                                    20.3 µs ss
==================================  ==============  ================  ========

Operating points at ss and 2.7 V took more than ten minutes in some runs
of the loop and load benches. The benches now start from a nodeset on the
net names of this schematic, and the operating-point benches stop at two
or three minutes, so such a run fails its item.

5 Start-up with amplifier offset
================================

``make study-startup-offset`` runs the bandgap alone from the EN-low
operating point with a bench current into A or B that moves VREF as far
as a ±3σ input offset (±0.93 mV) does at tt. Its run on this netlist
printed the figures below; a settle time of 9 µs with hung = 1 is the
whole window after EN.

=============  ==========  ==========  =====
Case           VREF, V     Settle, µs  Hung
=============  ==========  ==========  =====
tt, A          0.619773    9           1
tt, B          0.61028     9           1
ss cold, A     0.646245    9           1
ss cold, B     0.641664    9           1
ss, A          0.664241    9           1
ss, B          0.67291     9           1
ff, A          0.606661    4.316       0
ff, B          0.59648     4.370       0
=============  ==========  ==========  =====

No case stays in the resistor-only state: READY is high by 10 µs in every
case. The six flagged cases have not settled within 1 % at the end of the
10 µs window, or settle outside 0.591 V to 0.609 V. VREF overshoots to
about 1.3 V at tt after the release. These are findings for the bandgap
cell and stand on signoff/pending.
