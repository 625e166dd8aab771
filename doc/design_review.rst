..
   ---------------------------------------------------------------------------
   design_review.rst    Review findings, fixes and their tests
   ---------------------------------------------------------------------------

=====================
ldo12 design review
=====================

1 Findings of the plan review
=============================

The table below takes each finding of the plan review, "Design review of the
ldo12 plan", sections 1 to 6. Severity is high where a binding row fails,
medium where a stretch row or a check fails, and low where only a figure is
off. The last column names the test or run that covers the fix, or says that
the part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 24 8 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - VBE slope of npn13G2 is about −1.4 mV/K, so R1/R0 near 12 puts VOUT
       outside 1.164 V to 1.236 V at ss and ff
     - high
     - R1/R0 from the npn13G2 sweep; at N = 24 the end points of
       ``make study-ratio`` give 8.344, and bgr_core holds 50 and 6 equal
       rppd units, a ratio of 8.33
     - bgr_core_dvbe_ratio at tt, ss and ff checks the 1:8 pair;
       delta_vbe_is_kt_over_q_ln8 in tests/gmid_checks.rs compares ΔVBE with
       kT/q·ln 8; the sizer reads R1/R0 = 8.343 from the tables
       (core_ratio_and_branch_against_the_bandgap_core_runs) and predicts
       VOUT of 1.203 V, 1.212 V and 1.200 V at tt, ss and ff; spec:vout and
       the comparison with ngspice wait for the ldo12 netlist
   * - 2
     - the start-up fault patched the netlist only, and a bench from all
       nodes at zero starts the core without the branch
     - high
     - the fault patches the device list that both views come from; the
       bench starts from the EN-low operating point
     - not built yet; kaldo:fault:startup_removed on signoff/pending
   * - 3
     - the start-up bench from all nodes at zero, an ideal 10 mA sink, and a
       start-up estimate of 5.3 µs that is nearer 9 µs
     - high
     - start from the EN-low operating point, resistive load, stage 2 boost,
       6 µs target
     - not built yet; ldo12:spec:startup_time on signoff/pending; the sizer
       predicts 8.37 µs at ss, 2.2 V, 10 mA with 100 pF added, above the
       6 µs target and within the 10 µs limit
   * - 4
     - finger widths snapped on the layout path only, a 1.1 % LVS size error
     - medium
     - sizes are on the grid in the record, and the netlist writer and the
       PCell bridge use the same strings; the sizer writes MOS devices as
       w over ng fingers, each finger on the 10 nm grid
     - unit test netlist_sizes_equal_device_list_sizes; Size::parse refuses
       an off-grid size and devices_on_and_off_the_grid an off-grid finger;
       signoff lvs of bgr_core
   * - 5
     - undershoot of 0.4 V to 1 V against 120 mV
     - medium
     - capacitively coupled transient path on G, present in every bench
     - not built yet; kaldo:cell:transient_path and kaldo:spec:undershoot;
       the sizer sizes the path for 119 µA into G at ss
   * - 6
     - PSRR at 1 MHz near 0 dB against −20 dB
     - medium
     - feed-forward capacitor into the stage 2 cascode source as the first
       recorded attempt
     - not built yet; kaldo:spec:psrr_1mhz; the sizer's estimate without
       the capacitor is −2.6 dB

2 Cases of the second plan review
=================================

The second review was also done by reading the plan and the specification.
Each case below still holds for the plan, and each concerns a part that is
not built yet. Case 2 was simulated on the part that exists, the bandgap
core; the others were not simulated. The rule that each part must keep is
stated with it, and each case is a row on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Rule for the part
     - Pending row
   * - 1
     - the load falls from 10 mA to 0 in 100 ns; G rises only through Cc
       and the slow stage 2, so VOUT overshoots by about 0.4 V and only the
       divider discharges Cout
     - high
     - a fast path pulls G up and a sink loads VOUT while VOUT is high; the
       step bench also steps 10 mA to 0 and holds a peak limit safe for
       1.2 V circuits
     - kaldo:case:load_release
   * - 2
     - below about 0.5 V both bandgap branches are equal resistors, so an
       amplifier offset of the wrong sign can hold the core at the start-up
       threshold with VREF near 0.24 V
     - high
     - the start-up branch is released by a branch voltage showing that the
       npn13G2 pair conducts, not by current flow; transient start-up runs
       with ±3σ amplifier offset, including slow and cold at 2.2 V
     - kaldo:case:bandgap_resistor_state; ``make study-low-current`` on
       bgr_core at N = 24 shows A and B within 1 mV up to 1.03 µA a branch
       at −40 °C and 0.71 µA at 27 °C
   * - 3
     - with EN tied to VIN and a 1 µs VIN ramp, nothing holds G at VIN, and
       capacitive division puts VOUT near 2 V
     - high
     - G is held at VIN until the bandgap and amplifier bias are valid;
       start-up runs with EN tied to VIN, fast and slow ramps, and a limit
       on peak VOUT
     - kaldo:case:enable_tied_to_vin
   * - 4
     - a user adds the load's own supply capacitance; about 140 pF more takes
       the zero-load phase margin below 45°
     - high
     - the datasheet states a maximum load capacitance that suits a 10 mA
       sensor chip, compensation is sized for it, and the loop, start-up and
       step benches run with none and with that maximum
     - kaldo:case:load_capacitance

3 Findings of the bgr_core runs
===============================

The finding below came from the signoff runs of the bandgap core and is not
in either review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 7
     - the kit's npn13G2 mismatch model gives each instance a 10 % area σ
       whatever its Nx, so a pair of one and eight instances has σ(ΔVBE) of
       2.7 mV from Vt·0.1·√(1 + 1/8) and 2.4 mV to 3.4 mV in two runs of 30
       samples; times 8.5 that is a σ of 20 mV to 29 mV at VOUT, so one
       part in fifteen to one in five would miss the binding ±3 % of VOUT,
       where the plan review found a 3σ spread of 1.7 % to 1.8 % without it
     - high
     - N = 24 Q1 units and 192 Q2 units (table row 11)
     - stretch row bgr_core_dvbe_spread, met at 0.0135 against 0.0154 in
       ``signoff run signoff/ldo12.toml``

4 Findings of the table build
=============================

The findings below came from building the gm/ID and npn13G2 tables
("gm/ID and npn13G2 tables"). Neither is in a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 8
     - the tables hold fingers of 5 µm, and a 1 µm sg13_hv_nmos finger at
       the table's VGS for gm/ID = 12 /V carries 1.41 µA/µm against
       0.95 µA/µm, so a sizer that draws narrow fingers from the table
       misjudges their current by about half
     - medium
     - the sizer keeps fingers of 5 µm from 5 µm up and lists the devices
       below it, six in the record
     - narrow_finger_matches_the_table in tests/gmid_checks.rs, a listed
       miss; kaldo:case:narrow_fingers on signoff/pending
   * - 9
     - at ff and −40 °C the PSP gm of a long pmos changes sign below a few
       fA/µm, where gm/ID reads in the thousands, so a lookup from the
       greatest gm/ID would have started in that region
     - low
     - rows below 10 pA/µm are left out of every table
     - ``make tables`` reads each table back and refuses a non-positive
       value; rows_below_the_floor_are_left_out in src/gmid/sweep.rs

5 Findings of the changed plan on the bandgap core
==================================================

The rows below take the findings of "Design review of the ldo12 plan"
that concern the bandgap core, findings 11, 15 and 16, and give the state
of the drawn cell. The review's other findings of its second and third
parts concern parts not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 10
     - finding 11: one npn13G2 against eight gives σ(ΔVBE) of 2.7 mV, about
       22 mV at VOUT
     - high
     - Q1 is N units and Q2 8N in a common-centroid array inside a ring of
       dummies, N = 24 in the sizing record, 14 × 20 units
     - both_groups_share_the_array_centre for N = 1, 4, 16, 24 and 32;
       bgr_core_dvbe_spread measures a ratio σ of 0.0135 over 30 samples
       and ``make mc`` 0.0109 over 100, against the hand estimate of
       0.0104 ("bgr_core", section 5.2)
   * - 11
     - finding 15: at higher N, R1/R0 and the multiplier of ΔVBE at VOUT
       rise, so the spread budget that used the 1:8 multiplier is short
     - medium
     - R1/R0 = 50/6 from the end points of ``make study-ratio`` at N = 24,
       and 8.343 from the sizer; the spread row's limit is derived again
       from the sizer's 2·R2/R0 = 9.67 and tightened from 0.0175 to 0.0154
     - bgr_core_dvbe_spread; the sizer prints each term of the VOUT σ, the
       amplifier's at 2.70 mV with 2·R2·(1/R0 + 1/R1) = 10.83, and the
       least N within the pair's share, 23 ("ldo12 equation sizer",
       section 5); N stays 24 in the design targets
   * - 12
     - finding 16: with 8N Q2 units one open emitter moves the ratio by
       about 0.0025, inside its limits, so the fault q2_emitter_open no
       longer fails the row
     - medium
     - Q2 units are strapped in eight groups of N; the fault
       q2_strap_open leaves one group unjoined, and the row's lower limit
       is derived again at the new density, 0.995
     - faults check of ``signoff run signoff/ldo12.toml``: q2_strap_open
       reads 0.9578, 0.9797 and 0.9470 and fails the row at tt, ss and ff

6 Findings 7 to 16 on the ldo12 schematic
=========================================

The rows below take findings 7 to 16 of "Design review of the ldo12 plan"
and give the state of the ldo12 schematic that ``kaldo generate`` writes.
Every row names the bench, row or test that now covers the finding; the
figures are those of the signoff run recorded in "ldo12 schematic",
section 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Finding
     - Severity
     - Fix in the schematic
     - Test or run
   * - 13
     - finding 7: load release lifts VOUT by about 0.4 V
     - high
     - release path: a common-gate pmos input on a 0.2 pF coupling
       capacitor, a threshold load of 1.5 times its bias, and a mirror
       that pulls G to VIN and drives the 10 mA sink on VOUT
     - own row release_peak on step.vout_peak at cload 0 and 100 pF
   * - 14
     - finding 8: the bandgap can rest with current only in its resistors
     - high
     - the start-up is released by four Q1 units on node A, whose mirrored
       collector current must exceed a copy of the branch current; a
       leakage keeper holds the released node low at zero current
     - own row startup_mismatch, 30 samples at tt; ``make
       study-startup-offset`` with ±3σ offset at the slow and cold crossing
   * - 15
     - finding 9: EN tied to VIN and a 1 µs ramp put about 2 V on VOUT
     - high
     - a pmos holds G at VIN until READY, the released start-up signal
     - own rows ramp_peak and ramp_settling, ramps of 1 µs and 50 µs,
       cload 0 and 100 pF
   * - 16
     - finding 10: load capacitance breaks the zero-load phase margin
     - high
     - every bench takes {cload}; Cc of 5.46 pF from the sizer
     - own rows phase_margin_load_capacitance and
       startup_load_capacitance at cload 100 pF
   * - 17
     - finding 11: one npn13G2 against eight cannot meet the spread
     - high
     - N = 24 and 192 units in bgr_core, unchanged
     - bgr_core_dvbe_spread; stretch row vout_spread on the schematic
   * - 18
     - finding 12: a transient path resting at nanoamperes acts too late
     - high
     - both paths have common-gate inputs biased at 0.47 µA from the core
       current; their outputs rest off and switch on above a threshold
       of about 0.25 µA of coupled current
     - own row release_peak; stretch row undershoot
   * - 19
     - finding 13: the start-up bench divides by zero at zero load
     - high
     - the start-up bench loads VOUT with a conductance of iload/1.2 V,
       which is zero at zero load
     - spec:startup_time at 0 mA; bench test startup cases in
       tests/benches.rs
   * - 20
     - finding 14: the undershoot path is too weak at ss, and a linear
       path breaks start-up
     - medium
     - the sink on G is sized for 100 µA at ss by the sizer; its output
       rests off, so it adds no Miller capacitance to the loop
     - stretch rows undershoot and undershoot_load_capacitance;
       spec:phase_margin and spec:startup_time with the paths in place
   * - 21
     - finding 15: the spread budget used the 1:8 multiplier
     - medium
     - multipliers from the tables at N = 24, as in row 11
     - stretch row vout_spread; kaldo:sizing:vout_sigma
   * - 22
     - finding 16: one open emitter of 8N no longer fails its row
     - medium
     - strap groups of N, as in row 12
     - faults check, q2_strap_open

7 Findings while building the ldo12 schematic
=============================================

The findings below came from ngspice runs of the generated netlist while
it was built. None is in a review. Each stands on signoff/pending until
the bandgap and transient-path cells are drawn and signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 23
     - a pmos pair on an nmos mirror cannot drive the bandgap's mirror gate
       line, which sits at VIN − 0.75 V, above the pair's output range
     - high
     - folded-cascode amplifier driving the gate line directly
     - spec:vout on the schematic at tt, ss and ff
   * - 24
     - with the folded cascodes on a bias line of their own, the cascode
       gate rises with the current, the pair loses its drain voltage, and
       the bandgap holds a second operating point with VREF near VIN, which
       ngspice's source stepping reaches at every corner
     - high
     - in the bandgap cell the folded cascodes take a gate line of their
       own, a long nmos diode fed 0.45 µA from a copy of the tail line,
       which does not follow the pair; the benches with EN high start from
       nodesets of a released start-up (row 35)
     - kaldo:case:operating_point_nodesets; spec:vout at every corner
   * - 25
     - node A then leaves the fold nodes near 40 mV, the sinks below them
       work as resistors, and the mismatch of the fold cascodes reaches
       the current; the amplifier offset reads ±2 mV to ±4 mV in single
       Monte Carlo samples against the sizer's 0.31 mV σ
     - high
     - mended in the bandgap cell: the fold cascodes' own gate line holds
       the fold nodes near 0.3 V
     - stretch rows bandgap_vref_sigma and vout_spread
   * - 26
     - the record's bandgap amplifier input of 275 µm by 10 µm holds nodes
       A and B for about 5 µs after the release at −40 °C, and the core
       falls back to zero current
     - high
     - the design targets take L 2.5 µm for that pair; its offset σ rises
       from 0.25 mV to 0.31 mV in the sizer
     - kaldo:case:bandgap_amplifier_speed; ``make study-startup-offset``
   * - 27
     - the bandgap start-up overshoots to about twice its current, and the
       error amplifier, let go by READY, lifts VOUT past 1.32 V during
       start-up
     - high
     - in the bandgap cell the pull sets the gate line through a diode
       fourteen mirrors wide on a clamped pull of two rppd units; VREF
       peaks at 0.638 V to 0.660 V in the bandgap_startup runs on the
       extraction
     - spec:startup_time and own row startup_mismatch on the schematic
   * - 28
     - the output mirrors of both transient paths are driven by the full
       swing of their detectors, so at ff the dip path pulls G 0.9 V down
       in 20 ns and VOUT rises to 2.2 V after the load step
     - high
     - not mended; switched copies of the bias current as the mirrors'
       drive brought the release peak to 1.42 V to 1.80 V and the
       undershoot to 260 mV to 380 mV in single step runs at tt, ss and ff,
       but slowed the start-up at ss past 20 µs, and were not kept
     - own row release_peak and stretch row undershoot on the schematic
   * - 44
     - with 100 pF added VOUT oscillates at zero load after start-up and
       after a release from 10 mA; the notes offered that load
     - high
     - the notes offer no added load
     - own row startup_load_capacitance; no row reads settling after
       release

8 Findings 17 to 21 on the bandgap cell
=======================================

The rows below take findings 17 to 21 of "Design review of the ldo12
plan" and give the state of the drawn bandgap cell ("bandgap"). The
figures are those of the run named in "bandgap", section 7.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Finding
     - Severity
     - Fix in the cell
     - Test or run
   * - 29
     - finding 17: Rs in the mirrors of A, B and R2 starves or floods the
       copies on the same gate line
     - high
     - no mirror carries Rs (row 34); a fourth mirror feeds the diode of a
       second gate line, and the bias outputs, the sinks, the tail feed
       and the start-up comparison copy the branch current from it
     - bandgap rows on bandgap_dc.ibias_amplifier_ua,
       bandgap_dc.ibias_paths_ua and bandgap_dc.iq_ua at tt, ss and ff,
       both VIN ends
   * - 30
     - finding 18: the mismatch of Rs takes back most of its gain, and the
       headroom corner was ff where VSG is highest at ss and −40 °C
     - medium
     - the sizer adds the Rs term to the mirror's σ and bounds I·Rs by the
       headroom at 2.2 V at the slow and cold crossing; the design targets
       set the drop to zero, so both terms are zero in the record and the
       mirror's VT term stays 3.56 mV of the 7.86 mV VOUT σ
     - degeneration_takes_the_count_nearest_its_drop and
       mirror_headroom_just_past_zero_stops_the_sizer in tests/sizing.rs;
       stretch row bandgap_vref_sigma; kaldo:sizing:vout_sigma
   * - 31
     - finding 19: the rest currents of the two transient paths offset
       VOUT
     - medium
     - the sizer counts the σ of the net rest current into G, 0.536 mV at
       VOUT for two output mirrors at 50 nA; the rest currents measured
       2 nA and near zero in single schematic runs, below the 50 nA of the
       finding, so the output mirrors were not scaled
     - the sizer's term in "ldo12 equation sizer", section 5; stretch row
       vout_spread on the schematic
   * - 32
     - finding 20: the start-up lets go early when hot and leaves a starved
       amplifier to finish
     - high
     - the tail is 95 µm by 1 µm, 2.25 µA at the 2.014 µA branch, sized
       by the sizer for the slew after the release at each corner; the
       sizer's bandgap start-up adds the pull, the release slew and the
       reference settling
     - the_start_up_lets_go_earliest_when_hot in tests/sizing.rs; the
       bandgap_startup row at every corner and both VIN ends
   * - 33
     - finding 21: the CI budget left out the bandgap's transient runs
     - medium
     - each bandgap start-up transient on the extraction is timed at one
       core ("bandgap", section 7.4); the bandgap's 30-sample row stays in
       CI while ldo12 has no extraction of its own
     - the stage times that .ci/run prints on 2 cores

9 Findings while drawing the bandgap
====================================

The findings below came from ngspice runs of the bandgap netlist and of
its extraction while the cell was built. None is in a review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 34
     - with rppd Rs in the mirrors of A, B and R2, no operating point of
       the bandgap or of ldo12 converged in ngspice from the benches'
       nodesets, also with ideal resistors in place of the rppd units;
       removing only the mirrors' Rs made them converge
     - high
     - Rs left out; the attempt and its sizer figures are recorded in
       "ldo12 equation sizer", section 5.1
     - kaldo:case:bandgap_degeneration on signoff/pending
   * - 35
     - the bandgap's operating points reach its other states from
       ngspice's stepping, and from nodesets at the bench's own {vdd} one
       corner failed at 2.2 V and one at 2.7 V
     - medium
     - the benches set nodesets of VREF, the released start-up and READY,
       first at a fixed 2.45 V; that left up to three of the regulator's
       eighteen dc runs unfinished after small changes of the bandgap
       (row 39), so the regulator's benches now set ``released`` and READY
       at VIN
     - kaldo:case:operating_point_nodesets on signoff/pending
   * - 36
     - on the extraction the bandgap started 1.5 µs slower than on the
       schematic, 4.4 µs to 4.9 µs against 4 µs: the replica cascode's
       gate and the fold cascodes' gate were fed about 0.11 µA each from
       a tail line that came on late, and the pull landed the core about
       11 % below its current
     - high
     - the fold cascodes' gate line is fed four times stronger, 0.45 µA,
       so the fold works before the release; the row is met at 2.30 µs to
       3.38 µs and over mismatch at 2.23 µs to 3.47 µs (attempt 13 of
       "bandgap", section 8.1)
     - bandgap_startup and bandgap_startup_mismatch on the extraction;
       the fault bandgap_startup_removed
   * - 37
     - the supply current of the bandgap reached 13.68 µA at ff and 2.7 V
       against 12 µA, with a fourth full mirror feeding the second gate
       line and sinks of 0.8 I, and 14.07 µA with the stronger feed of
       row 36
     - high
     - not mended; the attempts of "bandgap", section 8.1, that give the
       line branch half a mirror met the row or came within 0.47 µA of it,
       but each slowed or hung the start-up
     - bandgap_supply_current at tt, ss and ff, both VIN ends;
       ldo12:spec:bandgap_supply_current on signoff/pending
   * - 38
     - the second figure of the temperature coefficient took VREF at
       −40 °C, 27 °C and 125 °C by hand, which cannot see the curvature
       that sets the bench's box between the ends
     - low
     - the ratio study runs every 5 °C, and the hand box is that of
       (R2/R1)·VBE + (R2/R0)·ΔVBE over its blocks
     - ``make second-figures``; the unit tests of src/second_figures.rs
       and tests/second_figures.rs
   * - 39
     - with nodesets of ``released`` and READY at 2.45 V, above VIN at
       2.2 V, two or three of the regulator's eighteen dc runs stopped at
       two minutes in ngspice after a change of the bandgap's fold; with
       nodesets at VIN all eighteen, the six line runs and the 30 samples
       converged
     - medium
     - the regulator's benches set both nodes at {vdd}, and the line bench
       at 2.2 V, the first point of its sweep
     - spec:vout, spec:line_regulation and stretch row vout_spread on the
       schematic
   * - 40
     - after a release that overshoots, the loop can drop the core into
       the resistor-only state, where the line copy that holds
       ``released`` low carries no current and only the weak default pulls
       it down, so the start-up returns after several microseconds
     - medium
     - not mended; seen in attempts 14 and 19 of "bandgap", section 8.1,
       and in two ramp runs of the cell, where a release came before the
       core carried its current ("bandgap", section 7.1)
     - kaldo:case:bandgap_restart on signoff/pending; bandgap_ramp_settling
       and bandgap_ready_early at ss with a 1 µs ramp and at ff with a
       50 µs ramp

10 The bandgap on a VIN ramp
============================

The findings below came from the bench of a VIN ramp with EN tied to VIN,
run on the bandgap alone and in ``ldo12``. Row 41 is finding 24 of the
second review, "Review of the gate drive's second design", with the case
that led to it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or state
     - Test or run
   * - 41
     - READY on a ramp: with EN tied to VIN, ``released`` followed VIN
       through the gates it drives, READY rose while VREF stayed near
       0 V, and the core started only after the ramp; on the extraction of
       commit 3b74ca5 READY was early for 9.0 µs to 37.3 µs and no ramp
       run settled in its 10 µs window. Finding 24: READY is the start-up
       release, so it can mean that the core conducts, not that VREF has
       settled
     - high
     - an nmos gate of 16 µm² holds ``released`` at VSS, a hold on
       ``released`` and on the fold nodes stays on until the second gate
       line carries its current, the pull's gate follows VIN through a
       short pmos, and the start-up runs during the ramp ("bandgap",
       sections 3.3 and 3.4); all six runs of both rows are met
     - bandgap_ramp_settling and bandgap_ready_early, ramps of 1 µs and
       50 µs at tt, ss and ff on the extraction; ramp_peak and
       ramp_settling of ``ldo12`` on the schematic; the measurements'
       tests in tests/bandgap_benches.rs
   * - 42
     - ``make test`` or ``make size`` after any source change swept the
       gm/ID tables again, one ngspice process for each of three corners
       at once, because the tables depended on the kaldo binary
     - low
     - the tables depend on the files of src/gmid that write and run the
       sweeps, the kit's model libraries and the limits file; kaldo is
       only needed to exist
     - ``make -n test`` after a touch of src/cells/bandgap.rs lists no
       table sweep, and ``make -n tables`` after a touch of
       src/gmid/deck.rs lists one
   * - 43
     - the first Newton step of every operating point of ``ldo12`` met a
       singular matrix at the inner nodes of the npn13G2 dummies and a NaN
       in the npn13G2 model, and the gmin stepping after it took 4 s to
       more than 400 s depending on small netlist changes; a loop run at
       tt and 10 mA passed the bench's two minutes in CI
     - high
     - the netlist leaves out dummies whose terminals all sit on one net,
       which LVS drops from the layout as well, and the operating points
       skip the first plain Newton iterations (noopiter); every dc and
       loop run of the regulator's schematic then took 66 s at the most
       at one core
     - spec rows of ``ldo12`` on the schematic in CI; the netlist test
       dummies_on_one_net_are_left_out_and_others_kept
