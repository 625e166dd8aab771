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

Four equal sg13_hv_pmos mirrors share the gate line MIRROR. Each feeds its
branch through a cascode on the gate line CASCODE: A and B of the core, R2
to VREF, and the diode of a second gate line. The amplifier holds A equal
to B, so each branch carries I = VBE/R1 + Vt·ln 8/R0, 2.014 µA at 27 °C, and
VREF = I·R2 with R2 of 29 rppd units. The mirrors carry no source
degeneration (section 7.2).

The amplifier is a folded cascode: a pmos pair of 300 µm by 2.5 µm on A and
B, a tail of 95 µm by 1 µm, nmos sinks on the second gate line, nmos fold
cascodes on a gate line of their own, and a pmos mirror that closes the
fold onto MIRROR. The fold cascodes' gate sits one nmos VGS above the fold
nodes, which keeps the sinks out of triode.

The cascode gate follows the mirror gate one nmos VGS below it through a
source follower, so the cascodes conduct as soon as the mirrors do.

3.2 Second gate line and bias outputs
-------------------------------------

The fourth mirror feeds ``line_diode``, an nmos diode of 20 µm by 10 µm.
Copies on its gate give the two bias outputs, the feed of the tail line,
the amplifier's sinks, the start-up comparison and the load of the cascode
follower. The bias outputs are 5 µm by 10 µm, a quarter of the diode, so
each sinks a quarter of the branch current, 0.504 µA at 27 °C, from the
diode of the block it biases.

3.3 Start-up and release
------------------------

At EN high the core holds no current. A pull device on a string of two
rppd units draws current through ``start_diode``, fourteen mirrors wide at
the mirror's W/L, whose gate the start switch joins to MIRROR. The pull's
gate is held by two diode-connected nmos, so its current is one VGS over
its string whatever VIN is, and the core starts near its operating current
instead of slewing past it.

The release watches the core itself. Four Q1 units on node A, under an nmos
cascode, draw a collector current that a pmos mirror copies eight times
onto the node ``released``. A copy of the second gate line pulls that node
down. Once the npn13G2 replica conducts more than the copy, ``released``
rises, the start switch opens, the pull stops, and two inverters raise
READY. A stack of three weak nmos diodes across VIN keeps ``released`` low
while the core carries no current, also during a slow VIN ramp.

3.4 Power-down
--------------

With EN low, pmos switches pull MIRROR, CASCODE and the tail line to VIN,
nmos switches on the inverted EN pull the second gate line, the fold nodes
and their gate line, the replica's cascode gate, the tail and ``released``
to VSS, and the pull and its clamp lose their path to VSS.

4 Devices
=========

The table below lists the devices of build/spice/bandgap.spice as
``kaldo generate`` writes them from the committed record. Widths are
totals over the fingers.

5 Layout
========

The layout places ``bgr_core`` at the origin and stacks rows of device
units beside it. Every MOS finger is one unit. Matched groups keep a row
to themselves: the four mirrors and the four cascodes are each interleaved
in fours with a dummy at each row end, the input pair is drawn ABBA, the
sinks side by side, and the 29 units of R2 in a row with a dummy at each
end. Every other device is packed into rows by its kind. Each terminal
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

8 Open items
============
