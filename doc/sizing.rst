..
   ---------------------------------------------------------------------------
   sizing.rst    Equation sizer of ldo12 and its predictions
   ---------------------------------------------------------------------------

======================
ldo12 equation sizer
======================

1 Function
==========

``kaldo size`` sizes every stage of ``ldo12`` by equations from the gm/ID
and npn13G2 tables and writes the sizing record, designs/ldo12.toml, from
which the generator draws. It reads three inputs.

=========================  ====================================================
Input                      Contents
=========================  ====================================================
designs/ldo12.spec.toml    the design targets: the designer's choices of
                           currents, lengths, gm/ID levels and budgets
signoff/ldo12.limits.toml  the corners, supplies, loads and limits of the
                           locked specification
build/gmid                 the tables of "gm/ID and npn13G2 tables"
=========================  ====================================================

``make`` runs the sizer after the tables and before the views, prints its
tables and keeps them in build/sizing/predictions.txt. The record is
committed and names its generator in its header. ``make test`` fails when
the record that the sizer has just written differs from the committed
one. Faults build with ``make views`` alone, so a patched record is drawn
as it is and never sized again.

The sizer stops, names the figure and prints the value it reached when a
figure held by a binding row of the specification, or a requirement derived
from one, is missed. Figures held by stretch rows or by the project's own
rows are printed as unmet and do not stop it.

2 Sizing record
===============

Every size in the record is on the kit's grid. A MOS device is written as
``{ device, w, l, ng }`` with the kit's parameter names: w is the total
width over ng fingers, and w/ng is on the 10 nm grid and at least 0.3 µm.
Devices of 5 µm or more take fingers of 5 µm, the width the tables were
swept at. Narrower devices take one finger and are listed by the sizer,
because the tables may not hold their current (table row 8 of the design
review). Resistors are counts of rppd units of a written size, and
capacitors are counts of square cap_cmim of a written side. A key that
ends in ``_current`` holds a current, written with the suffix u or n and
read in amperes. The record reader refuses a device of another kit, an
off-grid finger, a length below the device's least, a key it does not know,
a current without its suffix or not above zero, and a missing stage.

The record holds the sections below.

================  ==========================================================
Section           Contents
================  ==========================================================
bgr_core          N and 8N npn13G2 units, dummies, rppd unit, R0 and R1
bandgap           R2, the start-up replica, the mirror, its Rs string
                  (degeneration_units of degeneration_w by degeneration_l)
                  and its cascode, the amplifier, the start-up devices and
                  the transient path bias
error_amplifier   the input pair, tail, load unit, stage 2 ratio, cascodes
                  and the start-up boost
pass_device       the pass device
divider           units in each of the two strings and their size
compensation      Cc as cap_cmim units and side
output_capacitor  Cout as cap_cmim units and side
transient_path    the coupling capacitors, the devices of both paths and the
                  rest current of each path into G
================  ==========================================================

3 Method
========

3.1 Kit values
--------------

Quantities inside the sizer are in SI units, and the table lookups take
and return uom quantities. The kit values below come from the model
libraries. ``make study-kit`` (studies/kit_mismatch.sp and
studies/rppd_unit.sp) runs the rppd and MOS figures in ngspice, with 200
mismatch samples where a σ is given, and the cap_cmim figure is that of
the kit notes, section 2.

==========================  =====================================  ==============================
Value                       Model                                  ngspice
==========================  =====================================  ==============================
rppd unit, 0.5 × 20 µm      260 Ω/□ over w + 12 nm, 70 Ω a head    10,296.3 Ω at typ, 27 °C
rppd at res_wcs, 125 °C     286 Ω/□, tc1 170 ppm/K                 11,527.9 Ω
rppd at res_bcs, −40 °C     234 Ω/□                                9,201.8 Ω
rppd strings of 29 units    σ(ΔR/R) 0.1675 %                       0.1706 %
hv pmos pair 10 × 2 µm      σ(ΔVGS) 1.436 mV at gm/ID 13           1.420 mV
hv nmos pair 10 × 2 µm      σ(ΔVGS) 2.218 mV at gm/ID 18.6         2.119 mV
cap_cmim 100 × 100 µm       1.5 fF/µm², 40 aF/µm edge: 15.02 pF    15.0 pF
==========================  =====================================  ==============================

The MOS pair σ is √2 times the root sum of the VT term, 4.5 mV·µm for
sg13_hv_pmos and 7 mV·µm for sg13_hv_nmos over √(WL), and the current
factor term over gm/ID, which holds the kit's 0.4 % and 0.5 %·µm and its
fixed 3 nm spreads of width and length. At 20 µA the pairs read 1.707 mV
and 2.384 mV in the study against 1.577 mV and 2.251 mV from the
equation, within the 10 % of the test. Every npn13G2 instance has an
emitter area σ of 10 %.

The MOS tables hold each corner at its own temperature only: ss at
125 °C, tt at 27 °C and ff at −40 °C. The slow and cold crossing, ss at
−40 °C, is therefore taken from the ff table at −40 °C with a margin,
slow_cold_margin = 0.12 V of the design targets, added to the mirror's VSG
and the cascode's VSD,sat. ``make study-mirror-cold``
(studies/mirror_cold.sp) gives that margin: the record's mirror (85 µm,
L 10 µm, 17 fingers) at VSD 0.3 V and cascode (15 µm, L 1 µm) at VSD 1 V,
one ngspice .dc sweep each, VSD,sat taken as 2/(gm/ID).

===========  ========  ============  ========  =============
At 2 µA      VSG       gm/ID of the  Cascode   VSG + VSD,sat
                       mirror        VSD,sat
===========  ========  ============  ========  =============
ss, −40 °C   0.8773 V  14.02         0.1135 V  0.9908 V
ff, −40 °C   0.7714 V  14.60         0.1093 V  0.8807 V
ss, 125 °C   0.6958 V  9.48          0.1701 V  0.8659 V
tt, 27 °C    0.7610 V  12.07         0.1327 V  0.8937 V
===========  ========  ============  ========  =============

ss exceeds ff at −40 °C by 0.1089 V at 1.5 µA, 0.1101 V at 2 µA and
0.1113 V at 2.5 µA; the margin of 0.12 V covers each with 8.7 mV or more to spare.
ss at 125 °C lies 0.125 V below ss at −40 °C, so the ff table at the same
temperature is the nearer data. The study holds the record's sizes and is
run again when the mirror or cascode changes.

3.2 Bandgap core
----------------

The core's operating point at a corner and temperature solves
ΔVBE(I/N) = I·R0 for the pair current I on the corner's npn13G2 table,
with R0 from the corner's rppd sheet and temperature. VBE of Q1 follows,
each branch carries I + VBE/R1, and VREF = R2 times the branch.

R1/R0 makes VBE + (R1/R0)·ΔVBE equal at −40 °C and 125 °C, the ends of
the typical table. For each even R0 from 2 to 80 units whose branch lies
within 15 % of its target, R1 takes the ratio rounded down and up, and R2
the count on either side of VREF/(unit·branch). Of those sets, the one
whose VREF lies nearest 0.6 V at its worst corner is kept. N is the
designer's choice in the targets, because the array's layout, the limits
of the core's own rows and the fault q2_strap_open are derived at it; the
sizer prints the least N whose npn13G2 term stays within its share of the
σ budget.

3.3 Bandgap mirror, amplifier and start-up
------------------------------------------

The mirror is sg13_hv_pmos at the branch current, sized from its gm/ID and
length in a multiple of four fingers, and its cascode likewise. The
design targets set the Rs drop to zero (section 5.1), so the mirrors of
branches A, B and R2 carry no Rs, and one more copy feeds the
diode-connected device of a second gate line; the bias copies and the
start-up comparison hang from that line without Rs, so they stay copies of
the branch current. Every bias current is a copy of the mirror at the same
length, scaled in width. For a drop above zero, each Rs is a string of
rppd units of 2 µm by 20 µm, wide so that its own mismatch stays small,
and the sizer takes the count whose drop at the core's branch current at
27 °C lies nearest the drop of the design targets. The attempt's 0.15 V
gave 28 units, 73.35 kΩ, 0.148 V and 1,120 µm² a string. A zero drop
gives no units.

The drop is bounded by the headroom at the lowest VIN, 2.2 V:
VIN − I·Rs − VSG(mirror) − VSD,sat(cascode) must leave the highest of
nodes A, B and VREF at its operating voltage, VBE of Q1 or VREF. The
sizer evaluates it at every corner and at the slow and cold crossing, ss
at −40 °C with the ss corner's rppd and npn13G2 spreads, where VSG is
highest. The crossing takes VSG and VSD,sat from the ff table at −40 °C
plus slow_cold_margin, and its printed condition says so. An ss table at
the coldest temperature, when the limits name one, is taken without the
margin. The headroom is a binding requirement of at least 0 V.

The bandgap amplifier is a pmos pair on an nmos mirror load whose tail is
a copy of the branch current on the second gate line. Its tail is sized
for start-up (section 3.7): the least count of 5 µm fingers at the design
targets' length of 1 µm whose bandgap start-up stays within its share of
4 µs at every corner; this record takes 19 fingers, 95 µm, 2.235 µA at
the 2 µA branch. The pair carries half the tail. The sizer tries every pair of
finger counts from 1 to 60 and keeps the least area whose offset σ meets
its budget, or the least offset when none does. The load's term
is referred to the input by gm_load/gm_input. The design targets draw the
pair at L 2.5 µm, because at L 10 µm its gate capacitance held nodes A and
B for about 5 µs after the start-up's release ("ldo12 design review",
row 26). At 60 fingers the offset σ is 0.308 mV against the 0.25 mV
target. The netlist draws the amplifier as a folded cascode whose sinks
are not the record's load ("bandgap", section 3.1), so the load's
term here is the sizer's model, not the drawn circuit. The start-up
comparison carries a quarter of the replica's share of the pair current,
as a scaled mirror copy.

3.4 Error amplifier
-------------------

Stage 1 is sized the same way as the bandgap amplifier, against its own
offset budget. Stage 2 repeats the load unit: output_units over load_units
is the ratio B. Its cascodes and the pmos mirror at the top are sized from
gm/ID. The gain at G is B·gm1 times the parallel output resistance of the
two cascoded sides and the two cascoded path outputs, each gm·ro·ro from
the tables. The boost is an sg13_hv_nmos at the cascode length that
carries the boost ratio times the stage 2 current at the load's VGS.

3.5 Pass device, divider and capacitors
---------------------------------------

The pass device carries the full load and the divider current with G at
0.4 V and VOUT at 1.2 V. Its width is taken at every corner and both ends
of VIN, and the greatest, with its 20 % margin, is kept; in this record it
comes from ss at 2.2 V. The divider strings are rppd units, 2 µm wide so
that their mismatch stays small, counted to the divider current. Cout is
the count of 70 µm squares that reaches 100 pF.

3.6 Loop and compensation
-------------------------

Each loop case is a corner, an end of VIN, a load of the specification and
either no added capacitance or 100 pF added. The model is the two-stage
Miller loop with G and VOUT as nodes, Cc, the right-half-plane zero
gm_p/(2π·Cc), and two further poles: the stage 1 load node and the stage 2
pmos mirror. C_G is the pass device's gate-to-source capacitance with the
drain overlaps of the devices on G, and the pass device's gate-to-drain
capacitance and the two coupling capacitors, whose paths mirror at a gain
near one, add to Cc. The crossing is found by bisection on the magnitude,
and the margin is 180° less the sum of the lags there.

Cc is solved for each zero-load case with 100 pF added, so that
Gm·β/(2π·Cc) is 0.4 of the output pole gm_p/(2π(C_L + C_G + C_G·C_L/Cc)).
The greatest Cc of those cases is kept, and it came from ff at 2.2 V.

3.7 Start-up, edges and supply rejection
----------------------------------------

The start-up time is the sum of three parts. The bandgap part has three
of its own at each corner.

- Pull: the start-up current charges the first gate line, the four
  degenerated mirrors, from VIN to the release point, VSG at the release
  current plus its drop across Rs.
- Release: the start-up lets go when the replica, a copy of Q1, carries
  release_share (a quarter) of its operating share while the comparison
  copy follows the branch. Q1 carries the branch less VBE/R1, so the sizer
  solves I_Q1/I_Q1,op = share·(I_Q1 + VBE/R1)/I_op on the corner's
  npn13G2 table for the branch's fraction x. The tail, a copy of the
  branch current, then carries x of its own current and slews the gate
  line to full current. With the gate moving by dI/gm + Rs·dI and gm/ID
  held at its value at full current, the slew takes
  C/(gm/ID·I_tail)·(1/x − 1) + C·I·Rs/I_tail·ln(1/x).
- Reference: VREF settles through R2 into the error amplifier's input
  capacitance to 2 %.

The slew part moves
G by the pass device's VSG while VOUT rises to 90 %, charging Cc and C_G at
the stage 2 current with the boost. The settling part closes the last
10 % to 2 % at the crossing of that case, ln 5/(2π·UGF).

The undershoot and the release peak take the gate swing between zero and
full load, VSG(10 mA) − VSG(0). The path supplies its current for the
whole edge, Cc couples the rest from VOUT, and the output never moves less
than the path's 20 mV threshold. The supply rejection at 1 MHz takes G as
following VOUT through Cc and VIN through C_GS, so the pass device acts as
a diode from VIN into the load's admittance.

4 Predictions
=============

The predictions below were printed by ``make`` on the development machine
at this record, build/sizing/predictions.txt. Each is the worst over the
cases named. ``make predictions`` compares each with ngspice on the
schematic; its run on this record is given in "ldo12 schematic",
section 6, and each prediction more than 25 % off stands on
signoff/pending as a kaldo:prediction row.

========================  ==========  ======  ==================================  ===============
Figure                    Value       Unit    Worst case                          Limit
========================  ==========  ======  ==================================  ===============
Loop gain at 0            97.85       dB      ss, 2.2 V
Loop gain at 100 µA       95.15       dB      ss, 2.2 V
Loop gain at 10 mA        76.42       dB      ss, 2.2 V
UGF at 0                  90.82       kHz     ss, 2.2 V, 100 pF added
UGF at 100 µA             93.07       kHz     ss, 2.2 V, 100 pF added
UGF at 10 mA              58.79       kHz     ss, 2.2 V, 100 pF added
Phase margin at 0         58.89       deg     ff, 2.2 V, 100 pF added             ≥ 45
Phase margin at 100 µA    71.14       deg     ff, 2.2 V, 100 pF added             ≥ 45
Phase margin at 10 mA     80.43       deg     ff, 2.7 V, 100 pF added             ≥ 45
Quiescent current         42.78       µA      tt, 27 °C                           ≤ 60
Quiescent current         47.64       µA      ff, −40 °C                          ≤ 60
VOUT                      1.203       V       tt, 27 °C                           1.164 to 1.236
VOUT                      1.212       V       ss, 125 °C                          1.164 to 1.236
VOUT                      1.200       V       ff, −40 °C                          1.164 to 1.236
Start-up time             7.703       µs      ss, 2.2 V, 10 mA, 100 pF added      ≤ 10
Undershoot                20          mV      the path's threshold at every case  ≤ 120
PSRR at 1 MHz             −2.608      dB      ff, 2.7 V, 0                        ≤ −20
3σ VOUT spread            1.960       %       tt, mismatch                        ≤ 2
Load regulation           0.02642     mV/mA   ss, 2.2 V                           ≤ 1
Line regulation           0.01199     mV/V    ss, 125 °C                          ≤ 5
========================  ==========  ======  ==================================  ===============

The start-up time at its worst case is 2.25 µs for the bandgap, 1.09 µs of
slew and 4.36 µs of settling. The quiescent current counts five branches
of the core current (A, B, R2, the feed of the second gate line and its
diode), the bandgap tail, and each transient path at its 0.5 µA input
bias and its 50 nA rest current. The undershoot figure is a floor: the closed
form gives the path its full current from the start of the edge, and the
path's 119 µA at ss covers the whole gate swing. The PSRR figure is that
of the plan's estimate without the feed-forward capacitor, which is not
sized yet, and the stretch row stays unmet.

``kaldo size`` also writes build/sizing/predictions.csv, a line for each
prediction that a bench repeats: its key on signoff/pending, the value in
the unit of the bench figure, the figure, and the corner, supply, load and
added load capacitance of its worst case. VOUT, the quiescent current and
the line regulation hold at a corner alone, and are repeated at the
corner's own supply without load. The UGF is written in Hz, and the spread
as 3σ over the mean of ``dc.vout`` over the 30 samples of the vout_spread
row, in %.

``make predictions`` compares them with ngspice on the schematic in four
steps.

=========================  =====================================================
Step                       What it does
=========================  =====================================================
kaldo predictions runs     lists one run for each bench and condition, with
                           the most samples asked there, in
                           build/predictions/runs.txt
signoff sim                runs the bench with ``--corner``, ``--schematic``,
                           ``--samples`` and ``--at vdd=``, ``--at iload=`` and
                           ``--at cload=``, so each bench takes {vdd}, {iload}
                           and {cload}; its output is kept as NAME.out
kaldo predictions collect  reads each output line by line into
                           build/predictions/simulated.csv; the spread is the
                           sigma over the mean of the row that samples it
kaldo predictions compare  prints each prediction against its figure and
                           rewrites the section "Sizer predictions not within
                           25 % of ngspice on the schematic" of signoff/pending
=========================  =====================================================

A prediction from which its figure differs by more than 25 % of the
prediction's magnitude stays on pending with both values and its
condition, and one within is removed. A prediction with no figure at its
condition, or with several that differ in a parameter the bench sweeps,
stays with that reason and fails the target. A run that signoff stops, a
line that kaldo cannot read and a missing output stop the target before
pending is written.

5 Derived requirements
======================

The sizer holds the derived requirements of the plan and prints each with
the value it reached, in the same run.

=============================  ============  ======  =====================================
Requirement                    Reached       Unit    Target
=============================  ============  ======  =====================================
R1/R0 from the tables          8.343         1       drawn as 50/6 = 8.333, N = 24
Branch current at 27 °C        2.014         µA      2 µA; R2 is 29 units
EA DC gain at G                78.88         dB      ≥ 66, least at ff
VREF line sensitivity          0.006         mV/V    ≤ 0.5
Minimum load                   25.17         µA      the divider current
UGF at the binding case        195.3         kHz     0.4 of the output pole, 544 kHz at ff
Cc                             5.458         pF      one cap_cmim of 60.27 µm
Pass W                         285           µm      57 fingers of 5 µm, l 0.4 µm
VOUT σ from mismatch           7.859         mV      ≤ 7, unmet
Bandgap amplifier offset σ     0.3081        mV      ≤ 0.25, unmet
Error amplifier offset σ       0.9458        mV      ≤ 0.95
Transient path into G          119.4         µA      ≥ 100 at ss
VOUT peak on load release      1.232         V       ≤ 1.32
Bandgap start-up, tt           1.739         µs      ≤ 4; release at 57 % of the branch
Bandgap start-up, ss           2.254         µs      ≤ 4; release at 38 %
Bandgap start-up, ff           1.549         µs      ≤ 4; release at 68 %
Bandgap mirror Rs              0             kΩ      no units, the design targets' zero drop
Bandgap mirror headroom        0.5178        V       ≥ 0 at 2.2 V, least at the ss, −40 °C
                                                     crossing (ff table plus 0.12 V)
=============================  ============  ======  =====================================

The bandgap start-up at each corner, in µs:

======  =======  ========  =========  =========  ======
Corner  Release  Pull      Release    Reference  Total
        at       to it     slew       settling
======  =======  ========  =========  =========  ======
tt      57 %     0.28      0.27       1.19       1.739
ss      38 %     0.24      0.75       1.26       2.254
ff      68 %     0.28      0.14       1.13       1.549
======  =======  ========  =========  =========  ======

The extraction of the bandgap cell takes 2.30 µs, 2.79 µs and 2.98 µs at
tt, ss and ff at 2.2 V ("bandgap", section 7.1), 1.2 to 1.9 times these
figures. On the extraction VREF follows the branch current with a time
constant of about 0.39 µs, 1.8 µs to come within 1 %, against the 1.13 µs
to 1.26 µs of reference settling above ("bandgap", section 8.1). The gap
stands on signoff/pending.

The VOUT σ is the root sum of the terms below. The bandgap mirror's terms
are the R2 branch against branch A, at VOUT directly, with the A against B
mismatch, which moves the pair's currents. Each takes the relative σ of a
degenerated mirror: the VT term over 1 + gm·Rs, and the σ of one Rs string
against another, √2 times the unit's rppd σ over the square root of its
units, at gm·Rs/(1 + gm·Rs). With the record's zero drop, 1 + gm·Rs is 1
and the Rs term is zero. The transient paths' term is the σ of the net
rest current into G, from the two output mirrors at their 50 nA rest
current (mirror_sigma of gate_sink and gate_source at their gm/ID there),
over gm1·B·β.

The column "Before" was printed by ``make size`` at the record of commit
9534d70, before Rs, the rest term and the sized tail were in the sizer,
the column "Attempt" by ``make size`` with the drop of 0.15 V of section
5.1, and the column "Record" by ``make size`` at this record,
build/sizing/predictions.txt.

===========================  ==========  ==========  ==========  ==========================================
Term                         Before      Attempt     Record      Multiplier or note
===========================  ==========  ==========  ==========  ==========================================
npn13G2 pair                 5.413 mV    5.413 mV    5.413 mV    2·R2/R0 = 9.67 on 0.560 mV
Bandgap amplifier offset     3.375 mV    3.336 mV    3.336 mV    2·R2·(1/R0 + 1/R1) = 10.83
Bandgap mirror VT            3.556 mV    1.284 mV    3.556 mV    L 10 µm at gm/ID 12; the attempt over
                                                                 1 + gm·Rs = 2.770
Bandgap mirror Rs            none        0.590 mV    0           the attempt's strings 0.0695 % apart,
                                                                 times 0.639
rppd strings                 2.070 mV    2.070 mV    2.070 mV    R0, R1 and R2
Error amplifier offset       1.892 mV    1.892 mV    1.892 mV    1/β = 2
Divider                      0.734 mV    0.734 mV    0.734 mV    18 units a string
Transient path rest          none        0.536 mV    0.536 mV    3.0 nA over gm1·B·β = 5.635 µS
Total                        7.858 mV    7.150 mV    7.859 mV    budget 7 mV, unmet
===========================  ==========  ==========  ==========  ==========================================

5.1 Attempt: degenerated bandgap mirrors
----------------------------------------

The first recorded attempt at the VOUT σ budget degenerates the mirrors
of A, B and R2 with 0.15 V across Rs, the plan's figure. Its sizer figures
are the column "Attempt" of section 5, printed by ``make size`` at the
record of commit c17af63, whose design targets held the drop at 0.15 V.
The mirror term falls from 3.556 mV to 1.41 mV (its two rows together),
and the rest current of the paths adds 0.536 mV, so VOUT σ is 7.150 mV
against its 7 mV budget: unmet, by 0.15 mV. The 3σ spread is 1.78 %
against the stretch row's 2 %.

The attempt was built and left out of the drawn bandgap. With Rs in the
mirrors, no operating point of the bandgap or of ldo12 converged in
ngspice from the benches' nodesets, also with ideal resistors in place of
the rppd units, and removing the mirrors' Rs from the netlist alone made
them converge. The design targets now set the drop to zero, and the
record's VOUT σ is 7.859 mV.

Copies of the design targets with other drops were run through
``kaldo size`` on the same tables:

==========  =====  ===========  ==========  ==========  =========  =========
Drop        Units  Mirror VT    Mirror Rs   VOUT σ      Tail       Headroom
==========  =====  ===========  ==========  ==========  =========  =========
0.100 V     19     1.615 mV     0.612 mV    7.223 mV    80 µm      0.417 V
0.148 V     28     1.284 mV     0.590 mV    7.150 mV    95 µm      0.369 V
0.200 V     38     1.045 mV     0.560 mV    7.103 mV    115 µm     0.317 V
0.301 V     57     0.772 mV     0.507 mV    7.057 mV    155 µm     0.216 V
==========  =====  ===========  ==========  ==========  =========  =========

Even twice the drop leaves VOUT σ above 7 mV, because the npn13G2 pair
(5.41 mV) and the bandgap amplifier (3.34 mV, its pair at the search's
60 fingers) remain, and a larger drop slows the release slew, so the tail
grows to hold the 4 µs share. The regulator's predicted start-up time,
9.44 µs against the binding 10 µs, was met at every drop tried. The VOUT σ
stands on signoff/pending with the record's figure.

6 Checks
========

The tests below run in ``make test``.

=============================================================  ====================================================
Test                                                           What it holds
=============================================================  ====================================================
pole_zero_and_margin_against_the_hand_figures                  the output pole, zero, gain, crossing and margin of
                                                               the plan's example against a hand calculation
the_zero_lags_and_a_stage_pole_adds_its_own_lag                the sense of the zero and a pole's lag
slew_and_start_up_against_the_hand_figures                     the plan's 26.6 pC at 3.6 µA and the ln 5 settling
release_slew_against_the_hand_figures                          the tail's slew from a third of the current with
                                                               and without Rs, and none from the full current
release_fraction_against_the_hand_figure                       the release at 4/7 of the branch with VBE/R1 at half
                                                               of it, and no crossing at a share of one or a
                                                               search that starts above the release
degeneration_and_rest_current_against_the_hand_figures         the degenerated mirror's two terms and the rest
                                                               current's σ at VOUT
mirror_headroom_against_the_hand_figure                        the headroom, and a drop 1 mV past it
undershoot_against_the_hand_figures                            the dip with half and full path current
offset_and_sigma_against_the_hand_figures                      the npn13G2 pair against Vt·0.1·√(1/N + 1/8N), and
                                                               the MOS pairs against ``make study-kit``
dropout_width_against_the_hand_figure                          10 mA at 41.8 µA/µm with 20 % margin
psrr_near_zero_db_at_full_load_and_a_few_db_below_at_zero      the supply rejection against the plan's estimate
rppd_unit_against_ngspice, rppd_sigma_against_monte_carlo      the rppd equations against ``make study-kit``
picks_in_both_orders                                           greatest and least with unequal values in both
                                                               orders, and a refusal of NaN
corner_order_does_not_change_the_record                        every worst-case pick, with the corners and
                                                               supplies reversed
each_binding_limit_just_past_its_prediction_stops_the_sizer    each binding limit and derived requirement, just
                                                               past and just short of its predicted figure
quiescent_limit_below_the_bandgap_names_target_and_best_value  the message names the target and the best value
targets_that_no_size_can_reach_stop_with_their_name            a branch current no R0 reaches, a Cc above 500 pF
                                                               and an N the generator cannot draw
stretch_and_own_figures_are_printed_unmet_without_stopping     stretch figures do not stop the sizer
core_ratio_and_branch_against_the_bandgap_core_runs            R1/R0 against ``make study-ratio`` and the branch
                                                               against the core's signoff bench
mirror_headroom_just_past_zero_stops_the_sizer                 the crossing's headroom just past and just short of
                                                               0 V, and its condition naming the ff table
an_ss_table_at_the_coldest_temperature_takes_no_margin         an ss corner at −40 °C takes no margin; no ss corner
                                                               fails
bandgap_share_just_past_its_prediction_widens_the_tail         a share just below the worst bandgap start-up
                                                               widens the tail, just above keeps it, and 1 µs
                                                               stops the sizer with the share's name
the_start_up_lets_go_earliest_when_hot                         the release fraction at ss, tt and ff in order,
                                                               and about a third at 125 °C
degeneration_takes_the_count_nearest_its_drop                  28 units at 0.15 V, and the counts on either side
                                                               of a half unit
vout_sigma_budget_just_past_its_prediction_is_printed_unmet    the VOUT σ budget just past and just short, and the
                                                               rest term at twice the rest current
a_row_deleted_inside_a_curve_stops_the_sizer                   the drawn table corruption: sg13_hv_pmos at tt,
                                                               l 1 µm, VSD 1 V, VSG 0.58 V deleted
missing_and_garbled_design_targets_fail                        missing, garbled, off-grid and short design targets
missing_and_garbled_tables_fail                                a missing table folder and a table with a short row
a_limits_file_without_a_row_fails                              a limits file without the phase margin row
just_inside_and_just_outside_25_percent_on_each_side           figures just within and just past 25 %, above and
                                                               below the prediction, and at 25 % exactly
a_negative_prediction_is_judged_on_its_magnitude               a PSRR in dB against deeper, shallower and positive
                                                               figures
a_figure_is_matched_only_at_the_prediction_s_own_condition     the same figure at another corner, supply, load,
                                                               capacitance or sample count is not taken
a_missing_figure_is_listed_and_fails_the_command               ``kaldo predictions compare`` lists it on pending,
                                                               names it and exits non-zero
several_values_at_one_condition_are_not_compared               two values of a swept ramp, in both orders
a_garbled_predictions_file_fails_naming_the_line               bad numbers, names, fields, columns and repeated
                                                               keys, each named by its line
a_garbled_simulated_file_fails_naming_the_line                 the same for the simulated figures
missing_input_files_fail                                       a missing predictions or simulated file
the_pending_rewrite_keeps_the_rest_of_the_file                 the rest of signoff/pending byte for byte, a second
                                                               rewrite, no rows left and a last section
a_pending_file_without_the_section_fails                       pending without the section, or with it twice
runs_take_the_most_samples_asked_in_either_order               one run for a nominal and a sampled prediction
collect_reads_saved_signoff_output                             saved ``signoff sim`` output: figures, a sampled
                                                               row, a failed run and a row not measured
collect_stops_on_what_it_cannot_read                           SIGNOFF ERROR, unknown and garbled lines, another
                                                               corner or supply, no closing line, no output
the_sizer_writes_each_prediction_with_its_condition            every key, the condition its printed text names,
                                                               the UGF in Hz and the spread's 30 samples
devices_on_and_off_the_grid                                    the record reader's refusals of devices
currents_read_in_amperes_and_garbled_ones_fail                 the rest current in amperes, and a current without
                                                               its suffix, garbled, negative or zero
missing_stage_fails                                            a record without a stage
current_density_inverts_the_vgs_lookup                         the lookup by current density
=============================================================  ====================================================

7 Limits of the equations
=========================

The equations leave out the following, and the comparison with ngspice on
the schematic will show what they cost.

- The start-up time leaves out the npn13G2 junction capacitance and the
  lag of the second gate line behind the first, through its diode.
  The release slew holds gm/ID at its value at full current, which is the
  least over the slew, so it errs long.
- The sizer takes the feed of the second gate line as one more copy of
  the mirror with its own Rs, and that line's diode at the mirror's size
  and current; neither is a field of the record.
- The rest term takes each output mirror as a pair of the output device's
  own area; a smaller diode raises it as √((1 + A_out/A_diode)/2). It
  leaves out the mismatch of the paths' 0.5 µA bias copies, a relative
  σ near 0.5 % against 5 % of the output mirrors. The loop model still
  takes each path's resistance at G from its input device.
- The undershoot and the release peak are closed forms with no turn-on
  time of the path, and the release peak leaves out the 10 mA sink on
  VOUT.
- The supply rejection holds above the crossing only.
- Six devices take fingers narrower than 5 µm; their bias points come
  from tables swept at 5 µm fingers.
- The transient paths and the start-up branch are sized for their
  currents only; their topology is drawn with the netlist of ``ldo12``.
