..
   ---------------------------------------------------------------------------
   bandgap.rst    Bandgap reference cell notes and measured figures
   ---------------------------------------------------------------------------

=========
bandgap
=========

1 Function
==========

``bandgap`` is the reference of ``ldo12``. It holds the signed-off
``bgr_core`` as a subcell and adds the cascoded mirrors of branches A, B
and R2, the amplifier that holds A equal to B, R2, the start-up with its
release signal, the bias outputs for the error amplifier and the transient
paths, and the power-down switches. With EN high it gives VREF of about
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

Three equal sg13_hv_pmos mirrors share the gate line MIRROR and feed, each
through a cascode on the gate line CASCODE, node A and node B of the core
and R2 at VREF. The amplifier holds A equal to B, so each branch carries
I = VBE/R1 + Vt·ln 8/R0, 2.014 µA at 27 °C, and VREF = I·R2 with R2 of 29
rppd units. The mirrors carry no source degeneration ("ldo12 equation
sizer", section 5.1).

The amplifier is a folded cascode. Its pmos pair of 300 µm by 2.5 µm takes
B and A, its tail of 50 µm by 10 µm is a copy on MIRROR, nmos sinks on the
second gate line take the fold nodes, nmos fold cascodes carry the
difference up to a pmos mirror, and that mirror's output drives MIRROR.
Because the tail is a copy of the mirrors, the amplifier runs from the
first moment of the start-up pull. Each sink carries 0.65 I, a little more
than the whole tail of about 0.59 I, so neither fold node leaves the
cascodes' reach while A and B differ.

The cascode gate follows the mirror gate one nmos VGS below it through a
source follower, so the cascodes conduct as soon as the mirrors do.

3.2 Second gate line and bias outputs
-------------------------------------

A fourth mirror of half the width, with a cascode of half the width,
carries I/2 through ``fold_gate_diode``, an nmos the size of a fold
cascode, into ``line_diode``, an nmos diode of 10 µm by 10 µm. The gate of
``line_diode`` is the second gate line. The fold cascodes' gate is the
drain of ``fold_gate_diode``, one VGS above the line, so it comes up with
the core's current. Copies on the second gate line give the two bias
outputs, the amplifier's sinks, the start-up comparison and the load of
the cascode follower. Each bias output is 5 µm by 10 µm, half of the
diode, so it sinks I/4, 0.504 µA at 27 °C, from the diode of the block it
biases. Until READY a copy on MIRROR, switched by READY, doubles the line's
current so that the sinks come up with the core.

3.3 Start-up and release
------------------------

At EN high the core holds no current. A pull device on a string of two
rppd units draws current through ``start_diode``, twelve mirrors wide at
the mirror's W/L, whose drain the start switch joins to MIRROR. Two
diode-connected nmos hold the pull's gate, so its current is one VGS over
its string, and the core starts near its operating current instead of
slewing past it.

The release watches the core itself. Four Q1 units on node A, under an nmos
cascode, draw a collector current that a pmos mirror copies eight times
onto the node ``released``. A copy of the second gate line pulls that node
down. The replica cascode's gate line is fed from the fold's pmos diode,
so it rises only once the sinks and the comparison copy run, and the
charge it puts on the replica's collector cannot release the start-up
early. Once the npn13G2 replica conducts more than the copy, ``released``
rises and two inverters raise READY, which stops the pull and opens the
start switch together. A stack of three weak nmos diodes across VIN keeps
``released`` low while the core carries no current, also during a slow VIN
ramp.

3.4 Power-down
--------------

With EN low, pmos switches pull MIRROR and CASCODE to VIN, nmos switches
on the inverted EN pull the second gate line, the fold cascodes' gate, the
fold nodes, the tail, the replica's cascode gate and ``released`` to VSS,
and the pull and its clamp lose their path to VSS.

4 Devices
=========

The table below lists the devices of build/spice/bandgap.spice as
``kaldo generate`` writes them from the committed record. Widths are
totals over the fingers.

5 Layout
========

The layout places ``bgr_core`` at the origin and stacks rows of device
units beside it. Every MOS finger is one unit. Matched groups keep a row
to themselves: the three mirrors and the three cascodes of A, B and R2
are each interleaved finger by finger with a dummy at each row end, the
input pair is drawn ABBA, the sinks side by side, and the 29 units of R2
in a row with a dummy at each end. Every other device is packed into rows by its kind. Each terminal
lands on a track of the channel beside its row, Metal3 trunks join a net
between channels, and each port is labelled at the top of its trunk. A
closed p+ ring tied to VSS surrounds the whole cell, and the core keeps its
own ring inside it.

The cell measures 315.3 µm by 226.55 µm, 71,431 µm², as lef/bandgap.lef and
the area figure of ``signoff run signoff/ldo12.toml`` give it.

The cell is extracted with parasitics = "c". Magic's resistance extraction
runs on it, but a start-up transient on that netlist took 98 s at one core
against the 15 s that each bandgap transient may take (section 6.4), so
the cell keeps the capacitive extraction.

6 Benches
=========

6.1 Loads
---------

Every bench loads the outputs as ``ldo12`` does. Each bias output sinks
from a diode-connected sg13_hv_pmos of 20 µm by 10 µm on a supply of its
own, VREF drives the gate of the error amplifier's input device, 35 µm by
10 µm, and READY the gate of the hold device, 5 µm by 0.4 µm. The loads'
supply is apart from VIN, so the bench's VIN current is the bandgap's own.

6.2 Measurements
----------------

The four benches print the figures below.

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
================  =====================  =============================================

tests/bandgap_benches.rs runs each bench's measurement on small circuits
of known answer with ideal sources in place of the bandgap: a case just
past each limit, a late second excursion of either size for the start-up,
a hung start, and both orders of the greatest and least VREF for the
temperature coefficient.

7 Figures
=========

8 Start-up attempts
===================

The start-up row missed on the extraction at first, at 4.0 µs to 4.9 µs,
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

8 Open items
============
