..
   ---------------------------------------------------------------------------
   bgr_core.rst    Bandgap core cell notes and measured figures
   ---------------------------------------------------------------------------

==========
bgr_core
==========

1 Function
==========

``bgr_core`` is the core of the current-mode bandgap of ``ldo12`` without
its mirrors, amplifier and start-up branch. Q1 is N npn13G2 units in
parallel, diode connected, at node A. Q2 is 8N units in parallel, diode
connected, below R0 from node B. R1 runs from A to VSS and again from B to
VSS. When the mirrors force equal currents into A and B and the amplifier
holds A equal to B, each branch carries I = VBE/R1 + Vt·ln 8/R0. The
sizing record sets N = 24, so Q1 is 24 units and Q2 192.

2 Ports
=======

The cell has the three ports below, each labelled on metal in the top cell.
The inner node ``q2_base`` is labelled on Metal4 as well so that benches can
probe it under a layout fault. It is not a port and is not in the LEF.

====  ======  ============================================
Port  Metal   Description
====  ======  ============================================
A     Metal4  Q1 collectors and bases, top of R1a
B     Metal2  top of R0 and of R1b
VSS   Metal1  emitters, substrate ring, bottom of R1a and R1b
====  ======  ============================================

3 Devices
=========

The sizes below are those of the sizing record that ``kaldo size`` writes
("ldo12 equation sizer"). All resistors are equal rppd units, so the ratio
R1/R0 is the ratio of unit counts, 50/6 = 8.33.

=============  =====  ================================  ==================
Device         Count  Size                              Nets
=============  =====  ================================  ==================
Q1             24     npn13G2, Nx 1, 0.07 × 0.9 µm      A, A, VSS
Q2             192    npn13G2, Nx 1, 0.07 × 0.9 µm      q2_base, VSS
npn dummies    64     npn13G2, Nx 1                     all on VSS
R0             6      rppd, w 0.5 µm, l 20 µm           q2_base to B
R1a            50     rppd, w 0.5 µm, l 20 µm           A to VSS
R1b            50     rppd, w 0.5 µm, l 20 µm           B to VSS
rppd dummies   4      rppd, w 0.5 µm, l 20 µm           both ends on VSS
=============  =====  ================================  ==================

The dummies are drawn, but the netlist leaves them out, because every
terminal of each sits on VSS and LVS drops such devices from the layout
too. In ngspice the inner nodes of an npn13G2 dummy gave a singular matrix
at the first Newton step of every operating point of the regulator.

The ratio makes VBE + (R1/R0)·ΔVBE, to which VREF is proportional, equal
at −40 °C and 125 °C. ``make study-ratio`` runs
``studies/bgr_core_ratio.sp`` on the schematic with hbt_typ and res_typ,
holds A equal to B under equal branch currents, and reads VBE and ΔVBE at
the operating point every 5 °C from −40 °C to 125 °C and at 27 °C; three of
its blocks are shown here.

=======  ===========  ==========  ==========
Temp     Branch       VBE         ΔVBE
=======  ===========  ==========  ==========
−40 °C   2.032 µA     0.6847 V    42.28 mV
27 °C    2.014 µA     0.5782 V    55.05 mV
125 °C   1.976 µA     0.4147 V    74.65 mV
=======  ===========  ==========  ==========

The end points give R1/R0 = (0.6847 − 0.4147)/(0.07465 − 0.04228) = 8.344,
and 50/6 is 0.13 % below it. Q1 and Q2 carry ΔVBE/R0 = 0.88 µA at 27 °C,
37 nA a Q1 unit and 4.6 nA a Q2 unit, so VBE lies 82 mV below that of one
unit against eight at the same current, and R1/R0 is larger than the 7.25
of that pair. R0 alone sets the current of the pair, so R1 does not move
the end points. The sizer takes the same ratio from the end points of the
npn13G2 table and reads 8.343.

4 Layout
========

4.1 npn13G2 array
-----------------

The array places N Q1 units and 8N Q2 units in an active block inside a
ring of dummies, with the unit cells abutted at a pitch of 6.7 µm by
7.11 µm. The generator draws any N from 1 to 32. The active block has as
many columns as the divisor of N that brings it closest to square and
9N/columns rows, so at N = 24 it is 12 columns by 18 rows in an array of
14 by 20 units.

Every active row holds one kind of unit. The rows form bands of nine, and
the middle row of each band is Q1, so at N = 24 Q1 fills rows 5 and 14 of
the 18. The other eight rows of a band go to the eight Q2 groups in turn,
so each group holds N units, one row from each band. The bands are mirror
images of each other about the array's centre, so Q1 and Q2 share that
centre in both directions, and the unit test
``both_groups_share_the_array_centre`` checks it for N = 1, 4, 16, 24 and
32.

Each unit's collector and base are strapped on Metal1, and the collector
rises to a Metal3 bar that runs along its row. The emitters of a row share
one Metal2 bar that ends on the guard ring, and each dummy's strap drops
onto that bar. Above the array, ten Metal4 lines run down the columns: the
Q1 strap, the eight Q2 group straps and the exit of the Q2 bus. Each strap
meets the bars of its own rows through Via3. The Q2 group straps end on a
Metal3 bus in the top dummy row, and the Q2 exit rises from that bus to
the resistors. An open strap therefore loses one group of N units, and Q2
falls to 7N.

4.2 Resistor rows
-----------------

The 110 rppd units stand in two rows of 55 above the array at a pitch of
1.32 µm, the least that keeps neighbouring SalBlock 0.42 µm apart, with a
dummy at each end of each row. R1a and R1b alternate unit by unit, 25 of
each in each row, so the two strings share a centroid in both directions.
Each row holds three of the six R0 units in its middle. A string runs along
the lower row and back along the upper, and units are joined end to end on
Metal2 tracks above and below each row. Metal3 links join the nets that
reach both rows. A closed ring of contacted p+ diffusion with Metal1,
0.6 µm wide and tied to VSS, surrounds the array and the resistors.

The cell measures 97.36 µm by 199.38 µm, 19,411.6 µm², as the lef and lvs
checks of ``signoff run signoff/ldo12.toml`` report it. The array alone is
93.8 µm by 142.2 µm, 13,336 µm², the figure of the plan's area budget. The
resistor rows are 72.6 µm long and leave about a quarter of their band
empty.

5 Own rows
==========

5.1 Ratio of ΔVBE to kT/q·ln 8
------------------------------

The bench ``benches/bgr_core_dvbe.sp`` feeds equal currents into A and B,
sweeps them from 0.5 µA to 6 µA, takes the last point where A equals B,
and prints ``dvbe_ratio``, the voltage from A to ``q2_base`` divided by
kT/q·ln 8 at the corner's temperature. The row guards the 8 to 1 ratio of
the pair, and its limits are derived from two sets of figures, both from
the spec check of ``signoff run signoff/ldo12.toml`` on the extracted
layout.

- The intact array reads 1.0235 at tt, 1.0471 at ss and 1.0120 at ff.
  The npn13G2 model has an emission coefficient of 1.018 and a base
  current. The ss figure is 0.006 above that of one unit against eight,
  1.0409. Each unit now runs at a lower current, and the table notes show
  npn13G2 leakage lifting ΔVBE at such currents at 125 °C ("gm/ID and
  npn13G2 tables", section 7). The two were not separated by a run.
- The fault ``q2_strap_open`` leaves one strap group unjoined, so Q2 keeps
  7N units and ΔVBE falls to Vt·ln 7, a factor of ln 7/ln 8 = 0.936. It
  reads 0.9578, 0.9797 and 0.9470, each 0.936 times the intact figure.
- The least intact figure, 1.0120, and the greatest under the fault,
  0.9797, are 0.032 apart. The lower limit is 0.995, near the middle, so
  the intact array clears it by 0.017 and the fault misses it by at least
  0.015 at every corner. The upper limit stays at 1.06, 0.013 above the
  greatest intact figure.

======  ========  ===========  ===========  ============
Corner  Temp      Branch       dvbe_ratio   Strap open
======  ========  ===========  ===========  ============
tt      27 °C     2.014 µA     1.0235       0.9578
ss      125 °C    1.812 µA     1.0471       0.9797
ff      −40 °C    2.248 µA     1.0120       0.9470
======  ========  ===========  ===========  ============

One open unit out of 8N, which the earlier fault planted, moves ΔVBE by
only Vt·ln(192/191), 0.13 mV at 27 °C or 0.0025 in the ratio, which is
inside the spread of the next row, so no limit can tell it from mismatch.

5.2 Spread of the ratio over mismatch
-------------------------------------

Row ``bgr_core_dvbe_spread`` runs the same bench over 30 mismatch samples
at tt and takes the standard deviation. Its limit comes from the stretch
row for the VOUT spread. A 3σ spread of 2 % of 1.2 V allows σ of 8 mV at
VOUT. VOUT is 2·VREF, and a change in ΔVBE reaches VOUT multiplied by
2·R2/R0. The sizer makes R2 29 units against the 6 of R0
("ldo12 equation sizer", section 5), so the multiplier is 9.67, and even
if the core took the whole budget, σ of ΔVBE would have to stay below
0.83 mV, a ratio σ of 0.0154. The limit was 0.0155 while R2 was the
estimate 0.6 V/2.014 µA against the PCell's label of R0, a multiplier of
9.53, and is tightened to 0.0154.

The kit's mismatch model gives each npn13G2 instance an emitter area with
a σ of 10 %, whatever its Nx. With N = 24 the hand estimate is
σ(ΔVBE) = Vt·0.1·√(1/24 + 1/192) = 0.560 mV, a ratio σ of 0.0104.

=============================  =======  ===========  ==================
Run                            Samples  Ratio σ      Against estimate
=============================  =======  ===========  ==================
``signoff run``, spec check    30       0.0135       1.30
``make mc``                    100      0.0109       1.05
=============================  =======  ===========  ==================

Both runs include the rppd mismatch. The row is met in the signoff run by
a margin of 12 %. A σ taken from 30 samples has a standard error of about
13 %, and the 100-sample run lies within 5 % of the estimate, so the
estimate holds. The 30-sample figure lies about 2.3 standard errors above
it.

6 Low-current states
====================

``make study-low-current`` runs ``studies/bgr_core_low_current.sp`` on the
schematic with hbt_typ and res_typ. It forces equal currents into A and B
and reports, at each temperature, the branch current below which A and B
differ by less than 1 mV.

=======  ==================  ===========  ==============
Temp     Below 1 mV up to    Peak A − B   Operating point
=======  ==================  ===========  ==============
−40 °C   1.027 µA            25.1 mV      2.032 µA
27 °C    0.705 µA            32.6 mV      2.014 µA
125 °C   0.012 µA            45.3 mV      1.976 µA
=======  ==================  ===========  ==============

With one unit against eight the same study gave 1.149 µA, 0.866 µA and
0.409 µA. The 24 Q1 units conduct at a VBE about Vt·ln 24 lower, so the
resistor-only range shrinks, most of all at 125 °C.

As a hand check of the operating point at 27 °C, the rppd model makes a
unit 10,296.3 Ω, 260 Ω a square over a width grown by 12 nm and 70 Ω for
each head (``make study-kit``), so R1 is 514.8 kΩ and R0 61.78 kΩ. The
PCell labels the same unit 10,416.7 Ω. With VBE = 0.5782 V and
ΔVBE = 55.05 mV from ``make study-ratio``,
I = 0.5782/514.8k + 0.05505/61.78k = 2.014 µA, the current simulated. The
study and the signoff bench on the extracted layout agree on the
operating point to four digits.

Below those currents the branches behave as equal resistors, so an
amplifier with 1 mV of offset cannot tell them from the operating point.
With mismatch, the bench of one unit against eight found a second point
where A equals B at low current in 22 of 30 samples before it was set to
take the last crossing. The start-up branch of the full bandgap must
therefore release only on a branch voltage that shows the npn13G2 pair
conducting.

7 Checks
========

``signoff run signoff/ldo12.toml`` passes drc, lvs (390 devices, 3 ports),
pex and lef for this cell, and compares the committed lef/bgr_core.lef with
the one rebuilt. The project's guard-ring rule, ``make guard-ring``, passes
with 280 npn13G2 inside the ring, and the fault ``guard_ring_deleted``, which
removes the ring's diffusion and contacts in the layout writer, makes it
fail. Arrays of N = 1, 7 and 32 were drawn from copies of the record and
passed drc, lvs and pex in ``signoff run --only drc,lvs,pex``; the
committed record holds N = 24 only.
