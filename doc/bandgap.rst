..
   ---------------------------------------------------------------------------
   bandgap.rst    Bandgap reference cell notes and measured figures
   ---------------------------------------------------------------------------

=========
bandgap
=========

1 Function
==========

``bandgap`` is the reference of ``ldo12``. It holds ``bgr_core`` as a
subcell and adds the cascoded mirrors of branches A, B and R2, the
amplifier that holds A equal to B, R2, the start-up with its release
signal, the bias outputs for the error amplifier and the transient paths,
and the power-down switches. With EN high it gives VREF of about
0.600 V, two bias currents of a quarter of the branch current, and READY
once the start-up has let go. ``kaldo generate`` writes the netlist
build/spice/bandgap.spice and the layout build/gds/bandgap.gds from the one
device list in src/cells/bandgap.rs, and lef/bandgap.lef from the layout.

2 Ports
=======

The cell has the seven ports below, each labelled on metal in the top
cell.

===============  =========  ==================================================
Port             Direction  Description
===============  =========  ==================================================
VIN              supply     2.2 V to 2.7 V
VSS              ground     guard ring, emitters and every nmos source
EN               input      VIN-referred CMOS level, high enables
VREF             output     about 0.600 V on R2, for a high-impedance gate
IBIAS_AMPLIFIER  output     current sunk from a diode of the error amplifier
IBIAS_PATHS      output     current sunk from a diode of the transient paths
READY            output     high once the start-up has let go
===============  =========  ==================================================

3 Design
========

3.1 Core loop
-------------

Four equal sg13_hv_pmos mirrors share the gate line MIRROR. Each feeds its
branch through a cascode on the gate line CASCODE: node A and node B of the
core, R2 at VREF, and the diode of a second gate line. The amplifier holds
A equal to B, so each branch carries I = VBE/R1 + Vt·ln 8/R0, 2.014 µA at
27 °C, and VREF = I·R2 with R2 of 29 rppd units. The mirrors carry no
source degeneration ("ldo12 equation sizer", section 5.1).

The amplifier is a folded cascode. Its pmos pair of 300 µm by 2.5 µm takes
B and A, its tail of 95 µm by 1 µm hangs on a tail line of its own, nmos
sinks on the second gate line take the fold nodes, nmos fold cascodes
carry the difference up to a pmos mirror, and that mirror's output drives
MIRROR. The fold cascodes' gate line is fed from the tail line into a long
nmos diode, one nmos VGS above the fold nodes, which keeps the sinks out of
triode. Its feed is a fifth of the tail's width and carries about 0.45 µA
at 27 °C, so that the line stands within about 0.3 µs of the tail line and
the fold works before the release (section 8.1).

The cascode gate follows the mirror gate one nmos VGS below it through a
source follower, so the cascodes conduct as soon as the mirrors do.

3.2 Second gate line and bias outputs
-------------------------------------

The fourth mirror feeds ``line_diode``, an nmos diode of 20 µm by 10 µm.
Copies on its gate give the two bias outputs, the feed of the tail line,
the amplifier's sinks, the start-up comparison and the load of the cascode
follower. Each bias output is 5 µm by 10 µm, a quarter of the diode, so it
sinks I/4, 0.504 µA at 27 °C, from the diode of the block it biases. The
tail line's diode is a quarter of a mirror drawn at the tail's length, so
the tail carries I times its width over the mirror's, 2.25 µA at 27 °C.

3.3 Start-up and release
------------------------

At EN high the core holds no current. A pull device on a string of two
rppd units draws current through ``start_diode``, fourteen mirrors wide at
the mirror's W/L, whose drain the start switch joins to MIRROR. Two
diode-connected nmos hold the pull's gate, so its current is one VGS over
its string, and the core starts near its operating current instead of
slewing past it.

The release watches the core itself. Four Q1 units on node A, under an nmos
cascode, draw a collector current that a pmos mirror copies eight times
onto the node ``released``. A copy of the second gate line pulls that node
down. Once the npn13G2 replica conducts more than the copy, ``released``
rises, the start switch opens, the pull stops, and two inverters raise
READY. A stack of three weak nmos diodes across VIN keeps ``released`` low
while the core carries no current.

The pull's gate ``start`` is the output of an inverter on ``released``.
Its pmos is short, so that ``start`` follows VIN from the first volts of a
ramp, and its nmos is long, so that ``start`` falls only once ``released``
is well up and the start switch, whose gate is ``released`` itself, has
opened. The two clamp diodes are 8 µm wide for that pmos and hold
``start`` at 1.62 V to 1.86 V from ss to ff during the pull.

3.4 Start-up on a VIN ramp
--------------------------

With EN tied to VIN, ``released`` couples to VIN through the gates it
drives. In the cell of commit 3b74ca5, on its schematic at tt with a 1 µs
ramp, it followed VIN to 0.72 of its value, READY rose with VIN, the
start-up was off, and the core started only once the weak default had
pulled ``released`` down, 7.7 µs after the ramp. On its extraction both
ramp rows missed in all six runs (section 8.2).

Three parts now hold the release while VIN rises. An nmos gate of 4 µm by
4 µm from ``released`` to VSS keeps the node near VSS from the first
volts. The node ``line_low`` rises whenever the second gate line carries
less than its pmos source of 0.3 µm by 20 µm with its gate at VSS, 0.39 µA
at ss and 2.2 V to 1.29 µA at ff and 2.7 V, a fifth to three fifths of the
line's own current; a full copy of the line diode pulls it down against
that source. While ``line_low`` is high, an nmos of 1 µm by 10 µm holds
``released`` at VSS, and two small nmos hold the fold nodes at VSS. So a
replica lit by a ramp that charges node A cannot release a core whose
amplifier has no bias yet, and the fold nodes, which a ramp charged to
1.4 V through the input pair's junctions, start from VSS as they do after
EN. READY turns the source off, and after that none of these parts
carries current, so the supply current did not change (section 7.1).
With ``released`` held low, the pull runs while VIN rises and the core
starts during the ramp.

3.5 Power-down
--------------

With EN low, pmos switches pull MIRROR, CASCODE and the tail line to VIN,
nmos switches on the inverted EN pull the second gate line, the fold
cascodes' gate line, the fold nodes, the tail, the replica's cascode gate
and ``released`` to VSS, and the pull and its clamp lose their path to VSS.

4 Devices
=========

The table below lists the devices of build/spice/bandgap.spice as
``kaldo generate`` writes them from the committed record. Widths are
totals over the fingers.

===========================================  =====  ==================================
Devices                                      Count  Size
===========================================  =====  ==================================
bgr_core                                     1      the core cell ("bgr_core")
mirror_a, _b, _reference, _line              4      pmos 85 µm by 10 µm, 20 fingers
cascode_a, _b, _reference, _line             4      pmos 15 µm by 1 µm, 4 fingers
r2                                           29     rppd 0.5 µm by 20 µm
line_diode                                   1      nmos 20 µm by 10 µm, 4 fingers
bias_amplifier, bias_paths, tail_feed        3      nmos 5 µm by 10 µm
tail_diode                                   1      pmos 21.25 µm by 1 µm, 5 fingers
tail                                         1      pmos 95 µm by 1 µm, 19 fingers
input_a, input_b                             2      pmos 300 µm by 2.5 µm, 60 fingers
sink_a, sink_b                               2      nmos 16 µm by 10 µm, 4 fingers
fold_gate_feed                               1      pmos 19 µm by 1 µm, 4 fingers
replica_gate_feed                            1      pmos 4.75 µm by 1 µm
fold_gate_diode                              1      nmos 2 µm by 20 µm
fold_cascode_a, _b                           2      nmos 20 µm by 1 µm, 4 fingers
fold_diode, fold_mirror                      2      pmos 10 µm by 10 µm, 2 fingers
cascode_follower                             1      nmos 2 µm by 1 µm
cascode_load                                 1      nmos 1 µm by 10 µm
cascode_start                                2      nmos 0.3 µm by 20 µm
replica                                      4      npn13G2, Nx 1, 0.07 µm by 0.9 µm
replica_cascode                              1      nmos 0.31 µm by 1 µm
replica_gate_upper, _lower                   2      nmos 2 µm by 2 µm
replica_diode                                1      pmos 1 µm by 2 µm
replica_copy                                 1      pmos 8 µm by 2 µm
compare                                      1      nmos 1 µm by 10 µm
keeper                                       1      nmos 5 µm by 0.45 µm
released_cap                                 1      nmos 4 µm by 4 µm, a gate to VSS
line_low_source                              1      pmos 0.3 µm by 20 µm
line_low_switch                              1      pmos 0.3 µm by 0.4 µm
line_low_sense                               1      nmos 20 µm by 10 µm, 4 fingers
released_hold                                1      nmos 1 µm by 10 µm
fold_hold_a, _b                              2      nmos 1 µm by 0.45 µm
default, default_pull                        4      nmos 0.3 µm by 20 µm
start_p                                      1      pmos 0.3 µm by 1 µm
start_n                                      1      nmos 0.3 µm by 4 µm
pull_clamp_upper, _lower                     2      nmos 8 µm by 1 µm, 2 fingers
clamp_enable                                 1      nmos 1 µm by 0.45 µm
pull                                         1      nmos 10 µm by 1 µm, 2 fingers
pull_enable                                  1      nmos 5 µm by 0.45 µm
pull string                                  2      rppd 0.5 µm by 20 µm
start_diode                                  1      pmos 238.08 µm by 2 µm, 48 fingers
start_switch                                 1      pmos 10 µm by 0.4 µm, 2 fingers
ready_1p, ready_2p                           2      pmos 0.5 µm by 0.4 µm
ready_1n, ready_2n                           2      nmos 0.3 µm by 0.45 µm
disable_p                                    1      pmos 1 µm by 0.4 µm
disable_n                                    1      nmos 0.5 µm by 0.45 µm
off_mirror, _cascode, _tail_gate             3      pmos 1 µm by 0.4 µm
off_line_drain, _fold_gate, _released        3      nmos 1 µm by 0.45 µm
off_replica_gate, _tail, _fold_a, _fold_b    4      nmos 1 µm by 0.45 µm
===========================================  =====  ==================================

Every pmos is sg13_hv_pmos and every nmos sg13_hv_nmos. A device without a
finger count has one finger.

5 Layout
========

The layout places ``bgr_core`` at the origin and stacks rows of device
units beside it. Every MOS finger is one unit. Matched groups keep a row
to themselves: the four mirrors and the four cascodes are each interleaved
finger by finger in a common-centroid order with a dummy at each row end,
the input pair is drawn ABBA, the sinks side by side, and the 29 units of
R2 in a row with a dummy at each end. Every other device is packed into
rows by its kind. Each terminal lands on a track of the channel beside its
row, Metal3 trunks join a net between channels, and each port is labelled
at the top of its trunk. A closed p+ ring tied to VSS surrounds the whole
cell, and the core keeps its own ring inside it.

The cell measures 317.62 µm by 226.55 µm, 71,957 µm², as lef/bandgap.lef
and the area figure of ``signoff run`` give it. The cell of commit 3b74ca5 measured 315.3 µm by 226.55 µm.

The cell is extracted with parasitics = "c". Magic's resistance extraction
runs on it and gives 5,257 resistors, but on the cell of commit 5a2c475
one start-up transient at tt and 2.2 V on that netlist took 49 s at one
core, against 11.2 s on the capacitive one and the 15 s that each bandgap
transient may take. Its settle_us was 4.657 µs against 4.672 µs, so the
cell keeps the capacitive extraction. That comparison was not repeated on
the cell of section 7.1.

6 Benches
=========

6.1 Loads
---------

Every bench loads the outputs as ``ldo12`` does. Each bias output sinks
from a diode-connected sg13_hv_pmos of 20 µm by 10 µm on a supply of its
own, VREF drives the gate of the error amplifier's input device, 35 µm by
10 µm, and READY the gate of the hold device, 5 µm by 0.4 µm. The loads'
supply is apart from VIN, so the bench's VIN current is the bandgap's own.
The ramp bench supplies the same loads from VIN, as ``ldo12`` does, since
the coupling of their gates to VIN is part of what a ramp does.

6.2 Measurements
----------------

The five benches print the figures below.

================  =====================  =============================================
Bench             Figure                 Measurement
================  =====================  =============================================
bandgap_dc        vref, iq_ua,           operating point at {vdd}, from nodesets of a
                  ibias_amplifier_ua,    released start-up
                  ibias_paths_ua
bandgap_line      vref_mv_per_v          VREF change from 2.2 V to 2.7 V over 0.5 V
bandgap_startup   settle_us              EN rising at 1 µs to the later of the last
                                         entry of VREF into 1 % of its final value and
                                         the last rise of READY; 10 µs when READY is
                                         low at the end or VREF misses 0.582 V to
                                         0.618 V
bandgap_temp      vref_ppm_per_k         box of VREF from −40 °C to 125 °C in 5 °C
                                         steps, over VREF at 27 °C and 165 K
bandgap_ramp      settle_us              VIN from 0 V to {vdd} in {ramp}, EN tied to
                                         VIN, all nodes from zero: end of the ramp to
                                         the later of the last entry of VREF into 1 %
                                         of its final value and the last rise of
                                         READY; 10 µs as for a hung start
bandgap_ramp      ready_early_us         time with VIN above 1 V, READY above VIN/2
                                         and VREF below a fifth of its final value,
                                         or of 0.6 V when the start hangs; each
                                         margin is taken as linear within a step
================  =====================  =============================================

tests/bandgap_benches.rs runs each bench's measurement on small circuits
of known answer with ideal sources in place of the bandgap: a case just
past each limit, a late second excursion of either size for the start-up,
a hung start, and both orders of the greatest and least VREF for the
temperature coefficient. For the ramp bench, tests/cases/benches/
bandgap_ramped.sp draws VREF and READY as straight lines in time, and the
tests read a READY that rises a known time before VREF passes a fifth, on
both ramps; READY and VREF edges in both orders; two early pulses in
either order of size; a READY that comes on below 1 V; settling set by a
late READY, a late VREF or a late excursion; a hung start; and a READY
left undriven. The bench reads only its own nets, so no stand-in can take
a vector away from it; a VREF that never enters its band fails the run.

7 Figures
=========

7.1 Rows on the extraction
--------------------------

The figures below are those of ``signoff run signoff/ldo12.toml`` in the
CI run of commit 3b30a73 on a clean clone, two cores, on the capacitive
extraction. Each row runs at tt, ss and ff, at 2.2 V and 2.7 V where the
row names VIN and at each corner's own VIN for the ramps; the start-up
mismatch row takes 30 samples at tt and 2.2 V, and VREF σ 30 samples at
tt.

=========================  =====================  ====================  ================  ========
Row                        Figures                Worst at              Limit             Result
=========================  =====================  ====================  ================  ========
VREF                       0.60012 V to           ss, 2.7 V             0.591 V to        met
                           0.60577 V                                    0.609 V
Line sensitivity           0.0075 mV/V to         ss                    ≤ 0.5 mV/V        met
                           0.0183 mV/V
Start-up                   3.01 µs to 3.62 µs     ff, 2.7 V             ≤ 4 µs            met
Start-up over mismatch     2.94 µs to 3.09 µs     sample 27             ≤ 4 µs            met
Start-up on a VIN ramp     0.060 µs to 3.19 µs    ff, 1 µs ramp         ≤ 4 µs            met
READY early on a ramp      0 µs in all six runs                         ≤ 0.05 µs         met
Supply current             11.43 µA to 14.07 µA   ff, 2.7 V             ≤ 12 µA           missed
Bias output, amplifier     0.457 µA to 0.570 µA   ff, 2.7 V             0.378 µA to       met
                                                                        0.629 µA
Bias output, paths         0.457 µA to 0.570 µA   ff, 2.7 V             0.378 µA to       met
                                                                        0.629 µA
VREF σ, stretch            4.13 mV                tt, 30 samples        ≤ 3.35 mV         missed
Temperature coefficient    15.80 ppm/K            tt                    printed           printed
=========================  =====================  ====================  ================  ========

The start-up takes 3.01 µs and 3.45 µs at tt, 3.46 µs and 3.47 µs at ss
and 3.48 µs and 3.62 µs at ff, at 2.2 V and 2.7 V, and VREF peaks at
0.603 V to 0.659 V on the way. The fault ``bandgap_startup_removed`` fails
that row in the same run. The supply current is met at ss and misses at
tt and ff, 14.07 µA at ff and 2.7 V, within 0.01 µA of the cell of commit
3b74ca5 at every corner, since the parts of section 3.4 carry no current
once READY is high. Both bias outputs carry the same current, as their
devices are equal copies. VREF σ moved from 5.53 mV: the new devices take
their own mismatch draws, so the 30 samples are another set, and no
device that carries current at the operating point changed.

The ramp rows give the figures below, settling first and the time of an
early READY after it.

======  ===================  ===================
Corner  1 µs ramp            50 µs ramp
======  ===================  ===================
tt      2.69 µs, 0 µs        0.089 µs, 0 µs
ss      2.80 µs, 0 µs        0.060 µs, 0 µs
ff      3.19 µs, 0 µs        0.101 µs, 0 µs
======  ===================  ===================

On the 50 µs ramp the core starts and settles while VIN still rises, so
VREF is within 1 % when the ramp ends.

The operating point at ff and 2.7 V on the schematic, read device by
device, shows where the 14.06 µA go.

==================================================  ==========
Devices from VIN                                    Current
==================================================  ==========
mirrors of A, B, R2 and the second gate line        4 × 2.249 µA
tail                                                2.554 µA
tail line's diode                                   0.571 µA
fold cascodes' gate line feed                       0.521 µA
fold diode and fold mirror                          0.475 µA and 0.474 µA
replica gate feed, replica diode and replica copy   0.129 µA, 0.128 µA and 0.108 µA
cascode follower                                    0.095 µA
==================================================  ==========

7.2 Start-up with amplifier offset
----------------------------------

``make study-startup-offset`` runs ``studies/bandgap_startup_offset.sp``
on the bandgap's schematic with the bench loads of section 6.1. It starts
the bandgap from the EN-low operating point with a bench current into A or
B that moves VREF as far as a ±3σ input offset of the amplifier (±0.93 mV)
does at tt: 35.00 nA into A moves VREF by +5.70 mV and 12.16 nA into B by
−5.72 mV. The study calls a case hung, with the whole 9 µs window after EN
as its settle time, when READY is low at the end or VREF ends outside
0.591 V to 0.609 V. Its run on the netlist of commit 3b30a73 printed the
figures below.

=============  ==========  ==========  =====
Case           VREF, V     Settle, µs  Hung
=============  ==========  ==========  =====
tt, A          0.607141    2.637       0
tt, B          0.595726    2.261       0
ss cold, A     0.610157    9           1
ss cold, B     0.597801    2.946       0
ss, A          0.612097    9           1
ss, B          0.599368    3.138       0
ff, A          0.605152    2.128       0
ff, B          0.594978    2.154       0
=============  ==========  ==========  =====

The two hung cases are those where VREF with +3σ of offset ends above
0.609 V at ss, which is the offset's share of the VREF spread. A copy of
the deck that also prints READY at the end of each case showed it at VIN
in all eight, so no case stayed in the resistor-only state.

7.3 Second figures
------------------

``make second-figures`` compares two figures of the bandgap's schematic at
tt with figures that other runs give by hand. VREF from ``bandgap_dc`` at
2.5 V is compared with R2 times the branch current of ``make study-ratio``
at 27 °C, with one rppd unit of 10,296 Ω from ``studies/rppd_unit.sp``.
The box coefficient of ``bandgap_temp`` is compared with the box of
(R2/R1)·VBE + (R2/R0)·ΔVBE over the ratio study's blocks, every 5 °C from
−40 °C to 125 °C, over its value at 27 °C and 165 K. Its run on the
netlist of commit 1bd9cab printed the figures below.

========================  ============  ============  ======  ======
Figure                    Bench         By hand       Ratio   Within
                                                              1 %
========================  ============  ============  ======  ======
VREF at tt                0.6014 V      0.6014 V      1.000   yes
Temperature coefficient   15.95 ppm/K   15.00 ppm/K   1.063   no
========================  ============  ============  ======  ======

The hand curve peaks at 0.601622 V at −15 °C and falls to 0.600133 V at
105 °C, as the bench's does, and its ends lie within 0.1 mV of the
bench's. The bench's box is 1.58 mV against 1.49 mV by hand. The ratio
study holds A equal to B with ideal equal currents, and the bench's
amplifier, mirrors and leakage add the rest, so the comparison catches a
factor of two or a wrong sign but not 1 %. It stands as a listed miss on
signoff/pending. On the netlist of commit ce88efb the ratio study's sweep
at 90 °C stepped gmin at every point and was stopped unfinished, so the
comparison has not been repeated there.

7.4 Bench times
---------------

Each transient on the capacitive extraction of commit 3b30a73 took the
time below at one core, the decks of the CI run of section 7.1 run again
with ``ngspice -b``, six side by side on six cores, against 15 s for a
start-up and 30 s for a ramp. Both benches run with a relative tolerance
of 1e-4 (section 8.2), and the 50 µs ramp takes steps of up to 100 ns;
with steps of up to 250 ns ngspice stopped on a time step too small in the
replica's npn13G2 at the release.

======  ==============  ==============  ==========  ===========
Corner  Start-up 2.2 V  Start-up 2.7 V  1 µs ramp   50 µs ramp
======  ==============  ==============  ==========  ===========
tt      9.4 s           9.7 s           11.0 s      10.7 s
ss      10.1 s          9.7 s           10.7 s      10.2 s
ff      9.9 s           10.3 s          13.5 s      12.6 s
======  ==============  ==============  ==========  ===========

8 Start-up attempts
===================

8.1 Start-up from EN
--------------------

The start-up row missed on the extraction at first, at 4.4 µs to 4.9 µs,
while single runs of the schematic gave 2.6 µs to 3.4 µs. Waveforms of the
extraction at tt and 2.2 V showed three causes. During the pull MIRROR sat
5 mV above its final value, so the core ran about 11 % low and VREF reached
only 0.534 V at the release. The replica cascode's gate and the fold
cascodes' gate were each fed about 0.11 µA from copies of the tail line,
which itself came on only about 1.1 µs after EN, so the release came at
2.7 µs and the fold nodes stayed near 60 mV, the sinks in triode, for about
1 µs after it. Once the fold nodes rose, the loop overshot VREF to 0.657 V
and rang before it settled at 5.67 µs.

The attempts below were each run with ``signoff sim signoff/ldo12.toml
bandgap_startup`` and ``bandgap_dc`` on the extraction, one run at each
corner and VIN end. The start-up columns give tt, ss and ff, each at 2.2 V
and 2.7 V, and the supply current runs from tt at 2.2 V to ff at 2.7 V. A
start that hung is marked as such.

====  ================================================  ============================  =============
No.   Change                                            Start-up, µs                  Supply, µA
====  ================================================  ============================  =============
0     as first drawn                                    4.67/4.43, 4.89/4.71,         12.28 to
                                                        4.59/4.71                     13.68
1     fold cascodes' gate on a diode in the line        3.33/hung, 3.38/3.32,         12.08 to
      branch, replica gate on it                        3.52/hung                     13.46
2     and a tail of 19 µm by 2 µm on MIRROR, replica    5.32/7.77, 4.86/5.16,         11.73 to
      gate fed from MIRROR                              7.31/hung                     13.07
3     tail of 95 µm by 10 µm                            3.81/4.29, 3.80/4.51,         11.73 to
                                                        4.03/hung                     13.07
4     and READY drives the pull and the start switch    3.66/3.36, 3.52/2.97,         11.73 to
                                                        3.83/4.33, VREF peaks at      13.07
                                                        0.77 V
5     and tail 47.5 µm, sinks 12 µm                     a time step too small at tt   10.89 to
                                                        2.2 V; 2.61, 2.39/3.31,       12.13
                                                        2.54/2.25
6     and a weak start_n                                2.54/2.55, 4.30/3.58,         10.89 to
                                                        2.57/2.27                     12.13
7     tail 50 µm by 10 µm from the sizer, line branch   3.48/3.21, 4.48/4.05,         10.09 to
      of half a mirror, sinks 13 µm                     3.39/3.06, early release,     11.24
                                                        peaks at 0.79 V
8     replica gate fed from the fold's diode, line      2.78/2.89, 4.36/4.02,         10.08 to
      doubled until READY                               2.31/2.59                     11.21
9     START_RATIO 12                                    3.04/2.99, 4.20/3.95,         10.08 to
                                                        2.63/2.46                     11.21
10    START_RATIO 10                                    3.07/2.99, 4.06/3.92,         10.08 to
                                                        2.51/2.37, peaks at 0.74 V    11.21
====  ================================================  ============================  =============

Attempt 9 was merged as commit 979de7e. Its extraction met the supply
current at every corner, 9.14 µA to 11.21 µA, but missed the start-up at
ss and 2.2 V with 4.20 µs, one of the 30 mismatch samples at tt stopped on
a time step too small at the release, and VREF σ over 30 samples rose to
7.27 mV in its signoff run, against the 5.04 mV of commit 5a2c475, with the
tail at half its current. Inside ldo12 the same
netlist stopped five of the twelve start-up runs and five of the 30
mismatch samples of the regulator on a time step too small about 0.15 µs
after EN, and the operating point of one dc run did not converge.

Two more attempts followed, each run the same way.

====  ================================================  ============================
No.   Change                                            Start-up, µs
====  ================================================  ============================
11    READY rises over about 0.1 µs through a weak      2.84/2.46, 2.57/3.39,
      pmos, an nmos on the fold's diode ends the        2.44/2.66; 30 mismatch
      doubling of the line by itself, the pull's        samples at tt 2.2 V in
      clamp fed from a copy of the start-up diode,      2.74 µs to 2.91 µs; VREF
      START_RATIO 11                                    peaks at up to 0.673 V
12    and an nmos beside the doubling switch passes     3.03/2.68, 2.86/2.58,
      the low levels that the pmos cannot               2.61/2.28
====  ================================================  ============================

Attempt 11 met the start-up over mismatch, and attempt 12, commit c861283
with that nmos, the start-up at every corner and VIN end, 2.28 µs to
3.03 µs, with the supply current of attempt 9. The mismatch and dc runs of
attempt 12 itself were not made. In ldo12 on the schematic, however, six
of the eighteen operating points of ``benches/ldo12_dc.sp`` at 2.2 V and
2.7 V did not converge with it, where the cell of commit 5a2c475
converges in all of them. The first Newton step of every dc run of the
regulator, 54 of 54 in the CI run of commit 1bd9cab, meets a NaN in the
npn13G2 self-heating model, and gmin stepping rescues it or not, depending
on small changes of the netlist. Raising itl1 to 1000 and gminsteps and
srcsteps to 100 rescued none of six failing runs tried, so the cell
stayed at commit 5a2c475 for a while.

Waveforms of the extraction of commit 5a2c475 at tt and 2.2 V then showed
the slowest node. The fold cascodes' gate line, fed 0.13 µA from the tail
line, stood at 0.35 V at the release and reached its 0.93 V only 1.2 µs
later, so the fold nodes sat near 60 mV, the amplifier did not work after
the release, and MIRROR drifted until VREF overshot. VREF itself follows
the branch current through R2 and its load with a time constant of about
0.39 µs on the extraction, so it needs about 1.8 µs to come within 1 %
once the current is right. The attempts below start from commit 5a2c475,
each run the same way as the first table, with the dc operating points of
ldo12 on the schematic from ``signoff sim signoff/ldo12.toml dc
--schematic --samples 0``.

====  ================================================  ============================  =============
No.   Change                                            Start-up, µs                  Supply, µA
====  ================================================  ============================  =============
13    fold cascodes' gate line fed 0.45 µA at 27 °C     2.30/2.73, 2.79/3.25,         11.43 to
      from a feed of 19 µm by 1 µm, into a diode of     2.98/3.38                     14.07
      2 µm by 20 µm
14    and the line mirror and its cascode at half       2.85/4.36, 3.22/5.09,         10.53 to
      width, the line's diode at half width             3.51/hung                     12.94
15    and the fold cascodes' gate on a diode in the     3.15/4.31, 3.69/4.33,         10.13 to
      line branch                                       3.63/4.99                     12.47
16    and the pull's clamp fed from a copy of the       3.11/4.17, 3.55/3.50,         10.13 to
      start-up diode                                    3.58/4.13                     12.47
17    and two rppd units between the start switch and   3.80/4.56, 3.85/4.42,         10.13 to
      MIRROR                                            3.94/4.99                     12.47
18    and a copy of the start-up diode into the line    3.22/3.55, 3.82/4.92,         10.13 to
      branch during the pull                            5.91/5.21                     12.47
19    13 with the fold cascodes' gate on a diode in     2.91/hung, 4.05/hung,         11.04 to
      the whole line branch                             3.23/hung                     13.59
20    13 with fold cascodes of 5 µm by 1 µm and the     3.57/5.27, 4.57/6.80,         11.12 to
      feed of 5a2c475                                   4.04/hung                     13.67
21    13 with the feed of 5a2c475, and a copy of the    2.70/4.15, 3.27/4.15,         11.12 to
      start-up diode adding about 0.5 µA to it during   3.19/4.90                     13.68
      the pull
====  ================================================  ============================  =============

Attempt 13 became the cell of commit 3b74ca5: on its extraction the
start-up and its mismatch row were met with 0.53 µs to spare, and the
supply current rose by 0.39 µA over commit 5a2c475. Attempt 14 halves the line and so
saves 1.12 µA at ff, but the tail line then comes up later, the release
finds VREF above its final value at 2.7 V, and the loop, correcting, drops
the core into the resistor-only state, where ``released`` decays only
through the weak default and the start-up does not return within the
window.
Attempts 15 to 18 each mend part of that and lose time elsewhere, and
attempt 18 also gave one operating point of ldo12 at VOUT 0.952 V. In
attempts 19 and 20 the fold cascodes' gate line, moved or made smaller,
slows or hangs the start at 2.7 V, and in attempt 21 that gate line, fed
strongly only during the pull, slows the start at 2.7 V past 4 µs. No attempt met both
rows.

At ff and 2.7 V the three matched mirrors and the tail alone take
9.30 µA, which leaves 2.70 µA for everything else. The half line of
attempt 14, 1.12 µA, the fold cascodes' gate feed of attempt 13, 0.52 µA,
the release's 0.37 µA and the follower's 0.10 µA were run; fold branches
of 0.25 µA each and a tail line at an eighth of the branch, 0.28 µA, are
scaled from the devices' widths, and no attempt ran them. Together they make 2.89 µA, so this
amplifier, with a tail of about 2.5 µA and a start-up within 4 µs, needs
about 12.2 µA at ff. Meeting the row takes a different amplifier or
start-up, not a further trim of this one.

The dc runs of ldo12 in attempts 13, 19 and 20 stopped at two minutes in
one to three of eighteen runs. Their nodesets put ``released`` and READY
at 2.45 V, above VIN at 2.2 V. The regulator's benches now set both at
{vdd}, and ``benches/ldo12_line.sp`` at 2.2 V, the first point of its
sweep, and with that every operating point of attempt 13 converged in the
run of section 7.1. Pseudo-transient operating points, ngspice's optran,
were tried on the failing runs of attempt 12 and gave unsettled or wrong
states, and gmin of 1e-10 moved VOUT by 7.5 mV, so neither is used.

8.2 Start-up on a VIN ramp
--------------------------

On the extraction of commit 3b74ca5 both ramp rows missed in all six
runs: the settling read the whole 10 µs window and READY was early for
9.0 µs to 37.3 µs. The attempts below start from that cell. Attempt 22 was
drawn and extracted; attempts 23 to 33 change devices in the extracted
netlist of attempt 22 and were not drawn, and attempt 31 was then drawn
and extracted. Each was run with
``signoff sim signoff/ldo12.toml bandgap_ramp bandgap_startup``, one run
at each corner and ramp or VIN end. The ramp columns give the settling at
tt, ss and ff, and the start-up column tt, ss and ff, each at 2.2 V and
2.7 V. READY was early only where the last column says so.

====  ======================================  ===============  ================  ========================  =====================
No.   Change                                  1 µs ramp, µs    50 µs ramp, µs    Start-up, µs              READY early
====  ======================================  ===============  ================  ========================  =====================
22    a gate of 4 µm by 4 µm on               2.57/4.77/3.45   0.088/0.057/      3.25/4.15, 3.19/3.23,     none
      ``released``, a stack of two on                          0.100             3.44/4.64; VREF peaks
      ``start``, start_p 0.3 µm by 1 µm,                                         at 0.77 V
      the start switch on an inverter of
      ``start``
23    22 with start_p 0.3 µm by 4 µm          hung/hung/5.25   0.088/0.057/      4.00/4.06, 3.42/3.27,     none
                                                               0.100             3.68/3.44
24    23 and a second replica copy switched   2.95/5.39/2.89   0.088/0.057/      4.48/4.01, 3.64/3.42,     none
      on by not_ready                                          0.100             4.91/4.69
25    23 with the start switch on             hung/hung/hung   0.087/hung/hung   2.64/4.13, 2.98/4.07,     3.0 µs at tt, 1 µs
      ``released`` again                                                         2.92/hung
26    23 without the gate on ``released``     hung/hung/hung   stopped/hung/     3.89/4.01, 3.41/3.22,     2.1 µs at tt and
                                                               0.100             3.46/3.37                 4.2 µs at ff, 1 µs
27    25 with start_n 0.3 µm by 4 µm          hung/hung/3.39   0.087/0.057/hung  2.64/2.77, 2.95/3.23,     none
                                                                                 2.93/3.42
28    22 with one hold device of 0.3 µm by    2.55/2.80/3.40   0.088/0.057/      4.04/4.14, 3.32/3.22,     none
      20 µm for the stack                                      0.100             4.72/4.79
29    28 with clamp diodes 8 µm wide          2.15/4.14/1.91   0.087/0.057/      4.33/3.93, 3.40/3.23,     none
                                                               0.100             4.94/3.97
30    29 with the switch driven by a copy     3.39/4.21/2.54   0.82/0.13/hung    9.10/4.07, 2.63/3.47,     none
      of the upper clamp diode against a                                         hung/3.96
      weak pmos
31    27 with start_p 0.3 µm by 1 µm and      3.28/hung/2.47   0.088/0.057/9.24  2.90/3.22, 2.90/3.20,     20.8 µs at ff, 50 µs
      clamp diodes 8 µm wide                                                     2.52/3.43
32    31 with one hold device                 3.05/3.94/hung   0.088/0.057/hung  2.88/3.23, 2.98/3.23,     21.2 µs at ff, 50 µs
                                                                                 hung/hung
33    31 and a stack of two 0.3 µm by 20 µm   3.22/6.14/hung   0.088/0.057/      2.89/3.11, 2.99/3.27,     0.89 µs at ss, 1 µs
      from ``released`` to VSS on the                          0.100             2.48/hung
      default stack's upper node
====  ======================================  ===============  ================  ========================  =====================

"Stopped" is a run that ngspice ended on a time step too small. The
supply current was run for attempts 31, 33, the single device after 33,
34 and 38; it was within 0.01 µA of commit 3b74ca5 in 31, 34 and 38. The
other attempts add no device that conducts once the cell is released,
and their supply current was not run. Attempt 22
met both ramp rows at tt and ff but lifted VREF to 0.77 V during the
start-up from EN at 2.7 V: the short start_p raises the clamp of the
pull's gate and with it the pull's current. With the start switch on an
inverter of ``start`` the pull weakens as ``start`` falls while the switch
is still on, the start-up diode then lifts MIRROR, and VREF dips after the
release (attempts 23, 28 and 29, up to 4.94 µs). With the switch on
``released`` itself (attempt 25) the switch opens first only if ``start``
falls late, which the long start_n of attempt 27 gives; that attempt keeps
the start-up from EN within 3.42 µs, but with start_p of 4 µm ``start``
rises too slowly on a 1 µs ramp, the pull does not act before node A is
charged, and the false release hangs the core. Attempt 31 gives start_p
back its short length and the clamp diodes the width that keeps the pull's
current. Drawn and extracted, it met the start-up rows and four of six
runs of each ramp row. Attempt 33 pulls ``released`` down at all
times so that a core that lost its current would start again; it added
0.2 µA to 0.48 µA of supply current and hung the start-up from EN at ff
and 2.7 V. One more, a single such device, put the dc operating point at
ff and 2.7 V at VREF 0.664 V and 53 µA and hung three start-ups.

The two runs that still missed with attempt 31 showed what the release
lacked. At ss with the 1 µs ramp the ramp charged node A to 0.44 V, the
npn13G2 VBE at 125 °C, while the mirrors carried almost no current; the
replica conducted, the cell released at 1.1 µs and the core never
started. At ff with the 50 µs ramp the cell released at VIN 1.6 V, where
the amplifier could not hold the core. A release must therefore also mean
that the second gate line, which biases the amplifier, carries its
current. Attempts 34 to 40 add that condition as the node ``line_low`` of
section 3.4. Attempts 34 to 37 change the extracted netlist of attempt
31, attempt 38 is attempt 37 drawn and extracted, and attempts 39 and 40
change the extracted netlist of attempt 38.

====  ======================================  ===============  ================  ========================  =====================
No.   Change                                  1 µs ramp, µs    50 µs ramp, µs    Start-up, µs              READY early
====  ======================================  ===============  ================  ========================  =====================
34    31 and ``line_low``, its sense a        hung/3.89/hung   0.093/0.064/hung  2.69/hung, 2.88/hung,     20.8 µs at ff, 50 µs
      fifth of the line diode                                                    hung/hung
35    34 with the sense a full copy of the    3.27/4.04/2.54   0.093/0.064/      2.69/3.36, 2.97/3.28,     none
      line diode                                               0.104             2.53/3.54
36    35 and the fold nodes held while        1.90/2.38/2.20   0.093/0.064/      2.70/3.36, 2.97/3.28,     none
      ``line_low`` is high                                     0.104             2.53/3.54
37    36 without the stack on ``start``       1.88/2.45/2.27   0.093/0.064/      2.30/3.35, 2.89/3.24,     none
                                                               0.104             2.56/3.52
38    37 drawn, with ``line_low`` switched    3.14/4.20/2.33   0.093/0.064/      2.92/3.44, 3.28/3.41,     0.21 µs at ss, 1 µs
      off by READY                                             0.103             2.55/3.58; one of 30
                                                                                 mismatch samples stopped
39    38 with the hold on ``released`` of     2.92/2.54/2.63   0.093/0.064/      2.92/3.44, 3.29/stopped,  none
      1 µm by 10 µm                                            0.103             2.55/3.58
40    39 and a pmos gate of 4 µm by 4 µm      2.74/2.45/hung   0.093/0.064/      as 39                     4.3 µs at ff, 1 µs
      from ``line_low`` to VIN                                 0.103
====  ======================================  ===============  ================  ========================  =====================

In attempt 38 ``line_low`` rose only to 1.29 V by the end of the 1 µs
ramp at ss, and its hold of 0.3 µm by 20 µm lost to the replica; the
stronger hold of attempt 39 does not. The runs that stopped met a time
step too small in a core npn13G2 at the release, at 2.77 µs and 2.87 µs.
With a relative tolerance of 1e-4 in the start-up and ramp benches, the
runs of attempt 39 all finish, and their figures lie within 0.01 µs of
those that finished with the default tolerance. Attempt 39, drawn and
extracted, with that tolerance in both benches, is the cell now
(section 7.1): both ramp rows are met in all six runs, and the start-up
rows keep their status.

9 Open items
============

The items below stand on signoff/pending with their figures.

- The supply current misses its 12 µA at tt and ff, by up to 2.07 µA.
  By the count of section 8.1 this amplifier needs about 12.2 µA at ff, so
  meeting the row takes a different amplifier or start-up.
- Once the core has lost its current after READY, the line copy that
  compares with the replica carries no current, ``line_low`` has no
  source, only the weak default pulls ``released`` down, and the start-up
  returns only after several microseconds or not at all (attempts 14 and
  19, and the ramp runs of attempt 31). No row runs that case.
- VREF σ misses the stretch row of 3.35 mV.
- The temperature coefficient lies 6.3 % from its hand figure, past the
  1 % of ``make second-figures`` (section 7.3).
- Rs degeneration of the mirrors is left out (section 3.1).
- The operating points need nodesets and skip ngspice's first Newton
  iterations (rows 35 and 43 of "ldo12 design review").
- The cell keeps the capacitive extraction (section 5).
