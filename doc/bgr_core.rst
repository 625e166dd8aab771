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
its mirrors, amplifier and start-up branch. Q1 is one npn13G2 unit, diode
connected, at node A. Q2 is eight units in parallel, diode connected, below
R0 from node B. R1 runs from A to VSS and again from B to VSS. When the
mirrors force equal currents into A and B and the amplifier holds A equal
to B, each branch carries I = VBE/R1 + Vt·ln 8/R0.

2 Ports
=======

The cell has the three ports below, each labelled on metal in the top cell.
The inner node ``q2_base`` is labelled on Metal4 as well so that benches can
probe it under a layout fault. It is not a port and is not in the LEF.

====  ======  ============================================
Port  Metal   Description
====  ======  ============================================
A     Metal4  Q1 collector and base, top of R1a
B     Metal2  top of R0 and of R1b
VSS   Metal1  emitters, substrate ring, bottom of R1a and R1b
====  ======  ============================================

3 Devices
=========

The sizes below are the first values of the sizing record, written before
the sizer exists. All resistors are equal rppd units, so the ratio R1/R0 is
the ratio of unit counts, 29/4 = 7.25.

=============  =====  ================================  ==================
Device         Count  Size                              Nets
=============  =====  ================================  ==================
Q1             1      npn13G2, Nx 1, 0.07 × 0.9 µm      A, A, VSS
Q2             8      npn13G2, Nx 1, 0.07 × 0.9 µm      q2_base, VSS
npn dummies    16     npn13G2, Nx 1                     all on VSS
R0             4      rppd, w 0.5 µm, l 35 µm           q2_base to B
R1a            29     rppd, w 0.5 µm, l 35 µm           A to VSS
R1b            29     rppd, w 0.5 µm, l 35 µm           B to VSS
rppd dummies   4      rppd, w 0.5 µm, l 35 µm           both ends on VSS
=============  =====  ================================  ==================

4 Layout
========

The npn13G2 array is 5 × 5 with the unit cells abutted at a pitch of 6.7 µm
by 7.11 µm: Q1 in the centre, the eight Q2 units around it and 16 dummies
in the outer ring, so the pair is common centroid. Each unit's collector
and base are strapped on Metal1. The emitters of a row share one Metal2
bar that ends on the guard ring, and each dummy's strap drops onto that
bar. Q2 units join on Metal3 along rows 1 and 3 and on Metal4 in columns 1
and 3. Q1 leaves on Metal4 in column 2.

The 66 rppd units stand in two rows of 33 above the array at a pitch of
1.32 µm, the least that keeps neighbouring SalBlock 0.42 µm apart, with a
dummy at each end of each row. R1a and R1b alternate unit by unit, and the
lower row holds 15 of R1a and 14 of R1b where the upper row holds the
reverse, so the two strings share a centroid in both directions. Each row
holds two of the four R0 units in its middle. A string runs along the lower
row and back along the upper, and units are joined end to end on Metal2
tracks above and below each row. Four Metal3 links join the nets that reach
both rows. A closed ring of contacted p+ diffusion with Metal1, 0.6 µm wide
and tied to VSS, surrounds the array and the resistors.

The cell measures 46.7 µm by 124.83 µm, 5,829.6 µm², as the lef and lvs
checks of ``signoff run signoff/ldo12.toml`` report it. That is most of
the 8,000 µm² that the plan's budget gives the bandgap with its amplifier,
and the resistor rows take about three fifths of it.

5 Own rows
==========

5.1 Ratio of ΔVBE to kT/q·ln 8
------------------------------

The bench ``benches/bgr_core_dvbe.sp`` feeds equal currents into A and B,
sweeps them from 0.5 µA to 6 µA, takes the last point where A equals B,
and prints ``dvbe_ratio``, the voltage from A to ``q2_base`` divided by
kT/q·ln 8 at the corner's temperature. The limits of row
``bgr_core_dvbe_ratio`` are derived as follows.

- The ideal ratio is 1. The npn13G2 model has an emission coefficient of
  1.018 and a base current, and ngspice on the schematic gives 1.012 at
  −40 °C, 1.024 at 27 °C and 1.041 at 125 °C.
- With one of the eight Q2 units lost, ΔVBE falls to Vt·ln 7, a factor of
  ln 7/ln 8 = 0.936. From the values above this gives 0.947, 0.958 and
  0.974.
- The row therefore holds 0.98 to 1.06. The intact array clears the lower
  limit by at least 0.032 and the upper by 0.019, and an array missing one
  unit fails at every corner.

The figures below were measured on the extracted layout by the spec check
of ``signoff run signoff/ldo12.toml``.

======  ========  ===========  ===========
Corner  Temp      Branch       dvbe_ratio
======  ========  ===========  ===========
tt      27 °C     2.036 µA     1.0236
ss      125 °C    1.835 µA     1.0409
ff      −40 °C    2.265 µA     1.0121
======  ========  ===========  ===========

The fault ``q2_emitter_open`` opens the emitter of one Q2 unit in the
device list, so both views lose it and LVS still matches. The row reads
0.958, 0.974 and 0.947 under it and fails at all three corners.

5.2 Spread of the ratio over mismatch
-------------------------------------

Row ``bgr_core_dvbe_spread`` runs the same bench over 30 mismatch samples
at tt and takes the standard deviation. Its limit comes from the stretch
row for the VOUT spread. A 3σ spread of 2 % of 1.2 V allows σ of 8 mV at
VOUT. VOUT is 2·VREF, and a change in ΔVBE reaches VOUT multiplied by
2·R2/R0, about 8.5, so even if the core took the whole budget, σ of ΔVBE
would have to stay below 0.94 mV, a ratio σ of 0.0175.

The kit's mismatch model gives each npn13G2 instance an emitter area with
a σ of 10 %, whatever its Nx. Q1 is one instance and Q2 eight, so the
hand estimate is σ(ΔVBE) = Vt · 0.1 · √(1 + 1/8) = 2.74 mV, a ratio σ of
0.051. The signoff run measured 0.045 over 30 samples with the rppd
mismatch added. An earlier run with the single resistor row, whose
instances drew other random values, measured 0.064, which shows how far a
30-sample σ moves. The row is a stretch row and is missed by a factor of
2.6. It stands on signoff/pending, and a fix needs more instances on both
sides of the pair, which the sizer is to decide.

6 Low-current states
====================

``make study-low-current`` runs ``studies/bgr_core_low_current.sp`` on the
schematic with hbt_typ and res_typ. It forces equal currents into A and B
and reports, at each temperature, the branch current below which A and B
differ by less than 1 mV.

=======  ==================  ===========  ==============
Temp     Below 1 mV up to    Peak A − B   Operating point
=======  ==================  ===========  ==============
−40 °C   1.149 µA            24.1 mV      2.045 µA
27 °C    0.866 µA            31.3 mV      2.036 µA
125 °C   0.409 µA            42.3 mV      2.003 µA
=======  ==================  ===========  ==============

As a hand check of the operating point at 27 °C, the rppd PCell labels a
unit of 40 squares 10,416.7 Ω, 260 Ω a square and 16.7 Ω of heads, so a
unit of 70 squares is 18.22 kΩ, R1 is 528.3 kΩ and R0 72.9 kΩ. With VBE = 0.658 V and ΔVBE = 55.1 mV from the bench, I =
0.658/528.3k + 0.0551/72.9k = 2.00 µA, against 2.036 µA simulated. The
study and the signoff bench agree on the operating point to four digits.

Below those currents the branches behave as equal resistors, so an
amplifier with 1 mV of offset cannot tell them from the operating point.
With mismatch, the same bench found a second point where A equals B at low
current in 22 of 30 samples before it was set to take the last crossing.
The start-up branch of the full bandgap must therefore release only on a
branch voltage that shows the npn13G2 pair conducting.

7 Checks
========

``signoff run signoff/ldo12.toml`` passes drc, lvs (91 devices, 3 ports),
pex and lef for this cell, and compares the committed lef/bgr_core.lef with
the one rebuilt. The project's guard-ring rule, ``make guard-ring``, passes
with 25 npn13G2 inside the ring, and the fault ``guard_ring_deleted``, which
removes the ring's diffusion and contacts in the layout writer, makes it
fail.
