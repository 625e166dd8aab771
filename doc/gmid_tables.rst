..
   ---------------------------------------------------------------------------
   gmid_tables.rst    gm/ID and npn13G2 tables for the sizer
   ---------------------------------------------------------------------------

========================
gm/ID and npn13G2 tables
========================

1 Function
==========

The sizer takes every transistor bias and every bandgap ratio from tables
of ngspice sweeps of the kit's own models. ``kaldo tables``, run by
``make`` and ``make tables``, writes one table for each device and corner
into ``build/gmid/DEVICE/CORNER.csv``. The tables are rebuilt on every
clean build and are not committed. The library in ``src/gmid`` reads them
and answers lookups in typed units.

2 Sweeps
========

2.1 Corners and processes
-------------------------

The corners are those of signoff/ldo12.limits.toml, with their temperature
and model sections. There is one ngspice process for each corner, and the
three run at once, one thread each.

======  ======  =========  ========  ==========================
Corner  Temp    MOS        HBT       Tables
======  ======  =========  ========  ==========================
tt      27 °C   mos_tt     hbt_typ   four MOS devices, npn13G2
ss      125 °C  mos_ss     hbt_wcs   four MOS devices, npn13G2
ff      −40 °C  mos_ff     hbt_bcs   four MOS devices, npn13G2
======  ======  =========  ========  ==========================

Each process sources three circuits, one for each model library
(cornerMOSlv.lib, cornerMOShv.lib and cornerHBT.lib), so each library is
loaded once in the process and each sweep solves only the devices that it
sweeps. An earlier deck held every device in one circuit, where the
npn13G2 temperature sweeps solved all 28 MOS devices at each of their 1,394
points as well. ``kaldo tables --bench`` timed it at 5.7 s a corner, slower
than one process for each length at 4.2 s.

2.2 MOS grid
------------

Each device is drawn 10 µm wide in two fingers of 5 µm, with source and
bulk at 0 V. A pmos has its gate and drain driven below ground, and its
table gives magnitudes: VSG, VSD and the current out of the drain. VGS is
swept in 10 mV steps from 0 V to the top of the range below, at each VDS.

=============  ===========================================  ==============================  ==========
Device         Lengths (µm)                                 VDS (V)                         VGS top
=============  ===========================================  ==============================  ==========
sg13_lv_nmos   0.13, 0.18, 0.26, 0.5, 1, 2, 5, 10           0.1, 0.3, 0.6, 0.9, 1.2          1.2 V
sg13_lv_pmos   0.13, 0.18, 0.26, 0.5, 1, 2, 5, 10           0.1, 0.3, 0.6, 0.9, 1.2          1.2 V
sg13_hv_nmos   0.45, 0.6, 1, 2, 5, 10                       0.1, 0.3, 0.6, 1.0, 1.5, 2.2     2.7 V
sg13_hv_pmos   0.4, 0.6, 1, 2, 5, 10, 20                    0.1, 0.3, 0.6, 1.0, 1.5, 2.2     2.7 V
=============  ===========================================  ==============================  ==========

The shortest length is the PCell's minimum. The top of the hv range is
the highest VIN. sg13_hv_pmos reaches 20 µm for the sizer's trials of a
longer bandgap mirror. sg13_hv_nmos stops at 10 µm: at 20 µm its model
gives a negative gds at ff, −40 °C, VDS = 1 V and VGS from 1.59 V to
1.74 V, which the table refuses.

Rows below 10 pA/µm are left out. At ff and −40 °C the PSP gm of a long
pmos changes sign below a few fA/µm, where gm/ID reads in the thousands,
and the floor keeps three decades clear of that. No device of ldo12 is
biased near it.

2.3 npn13G2 grid
----------------

One npn13G2 unit and eight units in parallel, each Nx = 1 with
le = 0.9 µm and we = 0.07 µm as in bgr_core, are diode connected and fed
the same current. The current runs from 1 nA to 100 µA at eight points a
decade, and each current is swept over temperature from −40 °C to 125 °C
in 5 °C steps with the corner's HBT section. The current is the diode
current, collector and base together, as a branch of the bandgap core
carries it.

3 Files
=======

A table opens with comment lines. The first names its generator, and the
lines after it give ``key = value`` pairs. The reader requires ``kit``,
``device`` and ``corner`` and checks each against the table asked for;
the other keys describe the sweep. A column line with units follows, then
one row a point.

==============  ==============================================================================================
Table           Columns
==============  ==============================================================================================
MOS             ``l [um],vds [V],vgs [V],id/w [uA/um],gm/id [1/V],gm/gds [1],cgg/w [fF/um],cgd/w [fF/um],ft [Hz]``
npn13G2         ``t [C],i [A],vbe1 [V],vbe8 [V],dvbe [V]``
==============  ==============================================================================================

The MOS columns come from the PSP operating-point values of each device.
ID is the channel current ``ids``. Cgg is ``cgg`` with both overlap
capacitances, and Cgd is ``cgd`` with the drain overlap, because PSP
reports its intrinsic capacitances without them. fT is gm/(2π·Cgg). MOS
rows rise in length, then VDS, then VGS. npn13G2 rows rise in temperature,
then current, and every temperature holds the same currents.

Every table is read back as soon as it is written, so a table that the
lookups would refuse fails ``make tables``.

4 Lookups
=========

``Tables::open`` takes the table folder and the corners of the limits.
Lookups take and return uom quantities.

==========================  ================================  =====================================================
Lookup                      Given                             Returns
==========================  ================================  =====================================================
``MosTable::at_gm_id``      length, gm/ID, VDS                VGS, ID/W, gm/ID, gm/gds, Cgg/W, Cgd/W, fT
``MosTable::at_vgs``        length, VGS, VDS                  the same
``NpnTable::at``            current, temperature              VBE of one unit and of eight, ΔVBE, and the slopes
                                                              of VBE and ΔVBE against temperature
==========================  ================================  =====================================================

Length enters in its logarithm and VDS linearly. On each VGS curve the
gm/ID search starts at the curve's greatest gm/ID and moves towards
strong inversion. VGS interpolates linearly and the other columns, all
positive, in their logarithms, so a product of powers of the length is
followed exactly. The npn13G2 current enters in its logarithm and the
temperature linearly. A slope is the central difference at the grid
temperatures, interpolated between them.

A lookup returns no number when any of the following holds, and its
message names the table file and, for a row, its line.

- The device or corner is unknown, or the file is missing, for another
  kit, device or corner, or garbled: a field that is no finite number, a
  short row, a non-positive measured value, other columns, no rows.
- A row is out of order, or the grid is not complete over length and VDS,
  or over temperature and current.
- A VGS step inside a curve is not the table's step, the step that most
  rows take: a row is missing or added inside the curve. The message names
  the curve's length and VDS and the two VGS values. The floor leaves out
  rows at the bottom of a curve only, so a row missing from the bottom or
  the top of a curve is not found this way.
- The point lies outside the table: a length, VDS, current or temperature
  past the grid, or a gm/ID above a curve's greatest or below its least.
- gm/ID is not monotonic where it was asked for: after the curve falls
  through the level asked for, it rises through that level again. The
  message names the row where it rises.

5 Checks
========

5.1 Tests
---------

``make test`` runs the tests of the reader and the lookups on the small
tables in tests/cases/gmid, which ``kaldo tables --grid small`` writes at
tt and ``make cases-gmid`` copies there. ``make test`` also builds them
again and compares them with the committed ones. The tests cover a row out
of order, a row deleted inside a curve, a duplicated row, a row added
between two steps, a bump in gm/ID, a point just past each end of each
axis, an unknown device, corner and kit (the made-up kit name nokit), and
missing and garbled files. A test in tests/sizing.rs deletes the row of
sg13_hv_pmos at tt, l 1 µm, VSD 1 V, VSG 0.58 V from a copy of the built
tables, and the sizer stops on it.

5.2 Second simulation
---------------------

For each MOS device at tt, a lookup at a length, a VDS and a gm/ID that
all lie between grid points is compared with a direct ngspice .op of the
same device at the VGS that the lookup returned. The figures below were
printed by ``cargo test --test gmid_checks -- --nocapture`` after
``make tables``. The test fails above 10 % on ID/W, Cgd/W and fT, 5 % on
gm/ID and Cgg/W, and 25 % on gm/gds.

=============  ======  ======  ======  =====  ======  ======  ======  =====
Device         L       VDS     gm/ID   ID/W   gm/ID   gm/gds  Cgg/W   fT
=============  ======  ======  ======  =====  ======  ======  ======  =====
sg13_lv_nmos   0.7 µm  0.45 V  15 /V   4.3 %  1.1 %   0.9 %   0.1 %   3.3 %
sg13_lv_pmos   0.7 µm  0.45 V  15 /V   2.1 %  0.3 %   7.9 %   0.3 %   2.1 %
sg13_hv_nmos   1.5 µm  0.8 V   12 /V   0.9 %  0.7 %   2.5 %   0.4 %   0.6 %
sg13_hv_pmos   1.5 µm  0.8 V   12 /V   1.5 %  0.5 %   8.4 %   0.5 %   0.5 %
=============  ======  ======  ======  =====  ======  ======  ======  =====

The npn13G2 pair at tt, 2.7 µA and 52 °C, between grid points on both
axes, differs from a direct run by 2.3 µV in VBE and 1.1 µV in ΔVBE, and
its VBE slope agrees with the direct difference over ±1 K within 0.01 %.

5.3 Hand values
---------------

ΔVBE of the 1:8 pair at tt, 27 °C and 1 µA is 55.06 mV. An ideal junction
gives kT/q·ln 8 = 53.79 mV at 300.15 K, and the model's emission
coefficient of 1.018 with its base current explains the ratio of 1.024.
The test holds the ratio between 1 and 1.05.

sg13_lv_nmos at tt, L = 1 µm, VDS = 0.6 V and VGS = 0.1 V, well into weak
inversion, gives gm/ID = 31.4 /V, which is 1/(n·Vt) with n = 1.23. The
test holds gm/ID between 1/(1.5·Vt) and 1/(1.1·Vt), 25.8 /V to 35.2 /V.

6 Build time
============

``make bench-tables`` builds each corner twice, one process at a time:
once as the table build does, and once with one process for each device
length and one for the npn13G2 pair, 30 processes over the same points. It
prints both times and their ratio, and the largest relative difference
between the two sets of points. One run on the 8-core development machine
printed the figures below.

======  ==============  ==============  =====  ==================
Corner  One a corner    One a length    Ratio  Largest difference
======  ==============  ==============  =====  ==================
tt      1.85 s          4.51 s          2.43   2.0e-8
ss      1.83 s          4.58 s          2.51   1.1e-8
ff      1.81 s          4.44 s          2.45   2.9e-8
all                                     2.46
======  ==============  ==============  =====  ==================

``make tables`` took 2.5 s of wall time on the same machine with the three
corners at once.

7 Observations for the sizer
============================

The figures below are read from the npn13G2 tables that ``make tables``
wrote, at 125 °C. The current is the one into the single unit, so each of
the eight carries an eighth of it. Below about 30 nA the junction leakage
of the eight sparse units lifts ΔVBE above its value at 1 µA, alike at all
three corners.

=========  ===========  ==================
Current    ΔVBE, tt     ΔVBE/(kT/q·ln 8)
=========  ===========  ==================
1 nA       110.92 mV    1.555
10 nA      76.45 mV     1.071
100 nA     74.43 mV     1.043
1 µA       74.26 mV     1.041
=========  ===========  ==================

At N = 24 and 2 µA a branch, one Q1 unit carries 83 nA, where the excess
over 1 µA is about 0.2 mV. A larger N or a smaller branch current moves
the core into the rising part, and the sizer reads ΔVBE from the table at
the density it chooses.

Every table holds fingers of 5 µm. The kit's narrow-width terms raise the
current density of narrow fingers. ``narrow_finger_matches_the_table`` in
tests/gmid_checks.rs takes the VGS that the sg13_hv_nmos table gives for
gm/ID = 12 /V at L = 1 µm and VDS = 1 V, and runs one finger of 1 µm at it.
That finger carries 1.41 µA/µm against 0.95 µA/µm in the table, at a gm/ID
of 11.5 /V. The test is a listed miss, ignored in ``make test`` and run
with ``cargo test --test gmid_checks -- --ignored``, and the case stands on
signoff/pending as kaldo:case:narrow_fingers. Until the tables gain a
finger width, the sizer keeps fingers near 5 µm.
