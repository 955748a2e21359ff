=====================================
Hall Front End: Design Review Record
=====================================

1. Findings of the Plan Review
==============================

The plan was reviewed before any circuit was designed, by reviewers who had
only the specification, the limits and the plan. The table below keeps each
finding with its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The integrator input is no virtual ground: with a 5 MHz GBW the
       effective capacitance is C_INT + G_D/omega_u = 8.4 + 18.6 pF, the slope
       about 2.6 mV/mT, and the loop plateau 0.45 never reaches unity.
     - serious
     - Plateau omega_u C_INT / G_D of at least 3 (C_INT near 6.5 pF, GBW at
       least 43 MHz), slope budgeted with the velocity term, omega_u in the
       model.
     - slope, slope_typical, pm_diff, the loop bench's figure plateau
   * - Test mode without plates sees another integrator (+220 % at 5 MHz),
       and the idle mirror rides to a rail and dumps up to 21.6 fC.
     - serious
     - Plates stay biased and spinning in test mode, the mirror adds its
       current in alternating sign, the result is half the difference of two
       test frames, and the idle mirror is steered to vcm.
     - test_mode; run at ff_3v6_85c reading the mirror node between frames
   * - Sense switches carry 18 uA each, so 1 ohm of mismatch gives 5 to
       10 mT of offset that neither spinning nor chopping removes.
     - serious
     - A link switch joins each pair of terminals that always share a role
       (A1-B2, A2-B1, A3-B4, A4-B3) and carries the 18 uA; junction switches
       carry only the Hall current.
     - offset_mismatch; run with one link switch made 10 % wider
   * - The chopper spur has a nonzero mean (0.135 V per mV of Vos), leaked
       by finite gain as 0.73 mT per mV at 100 dB.
     - serious
     - Chopper order A B B A (4, 8, ..., 8, 4 cycles), equal time in each
       state.
     - offset, offset_mismatch; run with 3 mV forced on one input device
   * - A plain reset leaves the input offset of the last chopper state in the
       result, 125 uT per mV.
     - serious
     - Reset with offset storage in chopper state A, the first and last
       state of integration.
     - offset_mismatch; the loop bench's figure pm_reset_deg
   * - Spin-edge injection of 0.2 fC per edge adds coherently to 12.8 fC over
       64 edges, against a 5 fC share.
     - serious
     - 0.08 fC net per edge, A and B terminal capacitance matched, bias
       symmetric about the sense common mode.
     - offset_clean (dR = 0), under a stretch row of the project's own
   * - A vcm filter below 1 kHz needs about 1 ms against the 50 us start-up
       limit.
     - serious
     - vcm_gen settles within 5 us.
     - startup
   * - A hold phase with the plates disconnected changed both loops.
     - minor
     - The frame is 68 cycles and valid marks the end of the window.
     - slope, offset
   * - Break-before-make bias switches left the source and sink open at every
       spin edge.
     - minor
     - Planned as make-before-break of bias and link. The design breaks
       every switch before it makes instead, because a pair's bias and link
       on together short the source to the sink. Pair k+1 stays biased
       across the edge from phase k to k+1, and a latch holds each pair's
       bias across the phase handover, so the source and sink keep a path.
     - waveform check of the source and sink at spin edges (section 3)
   * - Two separate shifters for chop and its complement differ by up to a
       nanosecond at 1.08 V.
     - minor
     - The complement is formed on the vdd side, state times match within
       50 ps.
     - offset, offset_mismatch
   * - Reset release, a spin edge and a chopper edge coincided at cycle 4.
     - minor
     - Reset opens first, and no chopper edge falls on a window edge.
     - offset
   * - A free-running chopper changed parity between frames.
     - minor
     - The chopper state follows the frame count.
     - offset
   * - The noise estimate used the wrong conductance.
     - minor
     - The plates alone give 0.36 mT rms per conversion.
     - noise
   * - The CPU budget added up to 21 to 29 minutes before builds and faults.
     - minor
     - CI aims at 30 minutes and each bench's CPU time is listed in the
       README.
     - README, CI log
   * - The plate's own spin spur leaks through A0 as about 11 uT at 90 dB.
     - minor
     - A line of its own in the offset budget.
     - offset

2. Cases of the Second Plan Review
==================================

A second reading of the plan and the specification found five cases, none
of them simulated at the time. Each is kept below with the way the design
answers it.

.. list-table::
   :header-rows: 1
   :widths: 30 10 30 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The result was taken from a ramping output on the clock edge that
       also starts the reset. With 3 mV of Vos the last state A interval
       ramps at about 25 uT per ns, so 8 ns of sampler delay costs 200 uT.
     - serious
     - Cycle 0 is a hold: every junction switch opens at the end of cycle 67
       through a path matched to the reset release, valid falls in the middle
       of cycle 0, and the reset runs in cycles 1 to 3. Benches read the
       outputs where valid falls.
     - slope, offset, ripple, testmode (all read at the fall of valid)
   * - With dR on side 1-2 or 3-4 the offsets of the two plates cancel at the
       junctions, so the offset rows would test balanced plates.
     - serious
     - dR sits on side 2-3 of both plates. Full scale is the Hall current of
       10 mT in the summed INP/INN current of a single spin phase
       (10.8 nA at dR = 17.56 ohm).
     - the plate test deck (tests/plate), which checks that the two plates'
       offsets add to full scale in spin phase 1
   * - Offset was simulated in one spin direction only, although spin-edge
       charge changes sign with the direction.
     - serious
     - The offset benches add a zero-field frame with spin_dir reversed and
       report the offset of larger magnitude, with its sign.
     - offset, offset_mismatch, offset_clean, and the tests of
       tools/offset_worst.tcl
   * - Three ripple frames sample the ripple phase at 0, 288 and 216 degrees
       and can read 19 % below the worst shift.
     - moderate
     - A sine is fitted through the three shifts and its worst value over
       every phase, offset plus amplitude, is shift_ut.
     - ripple, and the tests of tools/ripple_fit.tcl
   * - Gain and phase margins could be signed off on the schematic, although
       the specification binds them on extracted transistors.
     - serious
     - The drawn core gets a configuration of kind analog that runs amp_ac
       and loop on its extracted netlist at every corner. The core is not
       drawn yet, so this stands in signoff/pending.
     - not built yet (signoff/pending, drawn_core)

3. Runs Asked for by the Review
===============================

The review asked for four runs outside CI. Each was run once on the
schematic, at tt_3v3_27c unless stated otherwise, through copies of the
sign-off tool's decks or of the project in a separate work tree. The table
below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 30 40 15

   * - Run
     - Result
     - Outcome
   * - One link switch (pair A1-B2) made 10 % wider, offset frames with
       dR at full scale, both spin directions
     - The offset moved from -22.57 mT to -22.72 mT forward and from
       +22.00 mT to +22.09 mT in reverse. The link mismatch costs about
       0.15 mT, but the offset itself misses the 200 uT row by a factor of
       100 in both runs.
     - fail (offset row missed with or without the wider link)
   * - Input pair with a 3 mV threshold shift on one device, as a 3 mV
       source in series with its gate in a copy of the ota
     - A first attempt stopped with "timestep too small" in the supply ramp.
       With vdd_core ramped before vdd (commit d712875) the offset bench ran
       to the end (signoff sim of offset at tt, nominal sample). The offset
       moved from -22.59 mT to -22.71 mT forward and from +22.01 mT to
       +23.37 mT in reverse, so the part common to both directions moved
       from -0.29 mT to +0.33 mT, and the slope of the offset bench fell
       from 8.17 to 7.78 mV/mT. The chopper order does not hold 3 mV of
       input offset within 200 uT. A chopper spur of about 0.8 V (0.27 V
       per mV) may take the integrator out of its linear range and explain
       the lower slope, which was not checked.
     - fail
   * - Test-mirror output nodes read between frames at ff_3v6_85c
     - The testmode bench at ff (commit d712875, a copy with the mirror's
       pout and nout saved) reads both nodes within 0.1 mV of vcm in a
       frame without test current and in the reset between the two test
       frames, and within 1.1 mV of vcm while the current flows. Their
       largest excursions, at switching instants, are +151 and -93 mV, so
       the idle mirror no longer rides to a rail. On the 3 fF of estimated
       wire load of each node the largest excursion is 0.45 fC. test_mode
       itself reads +12.8 % at ff.
     - pass
   * - Plate source and sink across spin edges, a 46 us run with 2 ns steps
     - With bias and link making before they break, the plate current fell
       to 0.4 uA at the edges and the source and sink nodes moved by 0.1 V,
       because a pair's bias and link were on together. After the change
       to break-before-make with latched bias enables, the source node
       stays between 1.74 and 1.88 V (its cascode needs it below 2.53 V)
       and the sink node between 1.43 and 1.61 V (above 0.98 V), so both
       stay in saturation. Checked at tt only.
     - pass at tt
   * - Plate source and sink with the switch control rebuilt from
       phase-driven latches (bias_latch, junc_latch, pair_drive), the
       first 8 us of a frame at each corner in copies of the slope deck
     - Across the spin edges of cycles 1 to 7 the source stays between
       1.40 and 1.84 V and the sink between 1.09 and 1.60 V at tt, 1.48 to
       1.66 V and 1.17 to 1.42 V at ss_3v0_m40c, and 1.59 to 2.02 V and
       1.29 to 1.78 V at ff_3v6_85c. Every opening switch crosses its
       threshold 0.57 to 0.64 ns before the first closing one at all three
       corners. In the hold cycle, where the junctions are open and the
       common-mode trim no longer senses the plates, the source rises to
       2.51 V at tt (its cascode needs it below 2.53 V), 1.79 V at ss and
       2.98 V at ff, and the sink to 2.30, 1.58 and 2.77 V. The saturation
       limits were computed at tt only.
     - pass at the spin edges; the hold cycle left 0.02 V at tt, and it
       was removed later (section 6)

4. Review of the First Transistor Build
=======================================

Section 3 of the shared design review, with what has been done so far. Each
result names the run that gave it; "signoff sim" runs one bench at one
corner as CI does.

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 20 24

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - First stage partly outside the chopper (unchopped offset 2.2 mV
       sigma)
     - serious
     - Not done: the output chopper still sits at the folding nodes.
     - amp_offset (not built), offset_mismatch
     - open: offset_mismatch saturates in 5 of 10 samples at ss (signoff
       sim of 5565ce5); amp_offset in signoff/pending
   * - Spin-edge charge of 24 fC per edge
     - serious
     - The spin reverses with the chopper state (32 forward and 32 reverse
       edges). The charge is not cut at its source yet.
     - offset at every corner, offset_clean (make records)
     - offset met at every corner on the nominal runs (README); edge_charge
       in signoff/pending
   * - Test mode reads +13 %
     - serious
     - Test current enters at the B terminal of the sense pair through test
       switches driven with the junction gates, so it leaves through the
       same link and junction switch as the Hall current.
     - test_mode at every corner, bench mirror (the mirror alone)
     - +12.3 % before, +2.04 % after at tt, +1.68 % at ss and +2.64 % at ff
       (signoff sim of 52d7071); the mirror gives 2760 and 2721 ppm of its
       input at tt against 2703 nominal
   * - Amplifier noise six times the plates'
     - serious
     - Not done.
     - noise, power
     - open: noise is reported at every corner (stretch row)
   * - Loop plateau 1.1 against 3
     - moderate
     - Not done.
     - loop (plateau)
     - open: 1.11, 1.30 and 0.98 (signoff sim of 5565ce5); plateau in
       signoff/pending
   * - A frame costs about 200 s of CPU
     - serious
     - Switch control rebuilt, trapezoidal rule in the frames.
     - README CPU table, CI time
     - see the README
   * - Schematics are device grids
     - moderate
     - The cells drawn new (bias_latch, junc_latch, pair_drive) are wired;
       the others are not redrawn yet.
     - reading the schematics
     - open for the older cells
   * - Plate model has six resistors
     - moderate
     - Not done.
     - plate model deck
     - open: plate_model in signoff/pending

5. Review of the Revised Plan
=============================

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 20 24

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - Test mode misses the junction divider
     - serious
     - As in section 4: test current on the plate side of the junction
       switches.
     - test_mode at every corner
     - met at every corner (signoff sim of 52d7071); the divider is not in
       the model yet (model not built)
   * - Reversal leaves the even part of the edge charge
     - serious
     - Reversal done; the charge is not cut at its source.
     - offset, offset_clean, offset_mismatch
     - on the rebuilt control path the reversal alone leaves +18.8 and
       -45.8 uT at tt and -7.6 and -21.3 uT at ss_3v0_m40c (offset,
       signoff sim of 2e9e63e), so the even part is below the limit there;
       offset_mismatch is open
   * - Noise and plateau targets break the power row
     - serious
     - Not done.
     - power, loop, noise
     - open (plateau)
   * - Unchopped residual share understated
     - serious
     - Not done.
     - amp_offset
     - open (amp_offset)
   * - CI near 45 minutes
     - serious
     - Frames at about 90 s.
     - CI time in the README
     - see the README

6. Reading of the First Build's Netlists
========================================

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 20 24

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - The sequencer never reverses the spin with the chopper state
     - serious
     - The phase step follows the direction exclusive-or the chopper
       state (rtl/hall_seq.sv).
     - offset; edges counted by a throw-away Icarus testbench outside the
       repository (the sequencer bench is not built)
     - 32 forward and 32 reverse edges in each window for both spin_dir
       values; offset at tt +37.5 and -38.7 uT, at ff +52.0 and -58.6 uT
       (signoff sim of 5565ce5, before that -20.40 and +20.40 mT at tt and
       -38.43 and +38.43 mT at ff); with gear at tt +36.5 and -37.7 uT
   * - Second stage too poor for the new chopper place
     - serious
     - The output chopper moved ahead of the followers, so the second
       stage's offset is divided by the first-stage gain, raised to 107 to
       111 dB by regulated fold cascodes (section 7).
     - amp_offset, offset_mismatch
     - see section 7
   * - Output swing too small for the chopper spur
     - serious
     - Low-voltage cascode bias from long single diodes in place of the
       stacked diodes.
     - amp_ac (gain_swing), offset_mismatch
     - gain with each output 0.6 V from vcm 149.6, 150.0 and 149.0 dB at
       tt, ss_3v0_m40c and ff_3v6_85c (CI run of 3bd45f6)
   * - The loop bench reads a margin where the loop never crosses
     - serious
     - pm_diff is read above ten times the DC path's 40 kHz corner, from
       the unwrapped phase, and is 0 without a crossing there. The bench
       also prints both common-mode margins in reset (rows of the
       project's own).
     - loop at every corner
     - pm_diff 0 at ff (no crossing), 151.8 and 134.6 deg at tt and ss;
       pm_cm_amp_reset 35.6 to 36.4 deg and pm_cm_bias_reset 0 (no loop in
       reset) at every corner (signoff sim of 5565ce5); all three in
       signoff/pending
   * - Plate model network and capacitance
     - serious
     - Not done.
     - plate model deck, offset
     - open (plate_model)

Minor findings of that reading, and one met here: the CMFB is proportional
and vcm_gen moves at reset entry (not done). The hold cycle that this
project had added (section 2, the result read from a ramping output) left
the plates without a DC path for their common mode: at the first frame at
ss_3v0_m40c the plate source and sink fell to 0.31 and 0.11 V within 0.5 us,
and the reset that followed ran the front end to the rail, where copies of
the offset deck stopped with "timestep too small". The frame now follows the
plan (reset in cycles 0 to 3, the result read at the end of cycle 67), and
the case of section 2 stands open as read_timing in signoff/pending.

7. Review of the Third Landing
==============================

The third landing was read as a whole and run on a clean clone, and the
revised plan was worked through by hand. The table keeps each finding with
its fix and the test or run that covers it. Finding 7 belongs to the
behavioural model, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 20 24

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - The first stage is still half outside the chopper: the fold
       sinks, cascodes and loads are unchopped, and most mismatch samples
       saturate.
     - serious
     - Arrangement (a): the output chopper at the first stage's
       high-impedance outputs ahead of the followers, Miller capacitors
       on the follower gates, regulated fold cascodes for a first-stage
       gain of 107 to 111 dB. Arrangement (b) leaves each cascode's
       threshold step times the folding node's conductance unchopped
       (doc/design_notes.md, section 4).
     - amp_offset over ten samples at tt and ss; offset_mismatch
     - residual -6.0 to +11.5 nV at tt and -8.6 to +16.4 nV at ss over the
       ten samples, chopped offset -971 to +2971 uV (amp_offset, CI run of
       3bd45f6); offset_mismatch: every sample converts, 3 of 10 within
       200 uT at tt and 3 of 10 at ss (same run), see signoff/pending
   * - Each chopper edge leaves a charge that no held-state bench sees.
     - serious
     - Not done: junction-open slots of about 30 ns, with the clamps on
       and the chopper edge inside, were built and removed after three
       attempts, because the trapezoidal rule stopped at every slot's end
       and gear costs about 2.9 times a frame's CPU (slots in
       signoff/pending, doc/design_notes.md section 5). The chopper turns
       at the spin edge. amp_offset clocks the chopper for one window with
       and without a 30 ns junction-open slot around each edge.
     - amp_offset (window_ut, window_slot_ut)
     - nominal: 0.0068 and -0.135 uT at tt, 0.010 and -0.129 uT at ss,
       -0.339 and -0.445 uT at ff (CI run of 3bd45f6); with mismatch the
       plates held in one phase add their switches' unspun offset, so that
       only the difference of the two windows is the edges' share (about
       160 uT in sample 1 at tt, a hand run of the bench)
   * - Lighter compensation in integration loses the hold and the slots.
     - serious
     - The plateau comes from first-stage gm (14 uA tail, 64u/1u pair in
       weak inversion); the compensation was raised, not lowered, and a
       nulling resistor of 15.6 kohm gives back phase.
     - loop (pm_hold_deg, pm_reset_deg) at every corner
     - pm_hold 25.9, 15.4 and 22.8 deg at tt, ss and ff against 55 (not
       met, signoff/pending), pm_reset 81.2, 86.6 and 77.0 deg (CI run of
       3bd45f6)
   * - The result is read from a ramping output.
     - serious
     - Cycle 0 is a hold cycle (the new hold port): the junctions open, a
       clamp holds each sense pair at vcm, and valid falls in its middle.
     - offset (read_ramp at every corner, read_ramp_mismatch over the ten
       samples at tt and ss)
     - -0.0000006 and +0.0000013 uT/ns for the nominal runs at tt and ss,
       and at most 0.0012 uT/ns in magnitude over the ten samples at each
       (signoff sim of the offset bench on 872f73c), against 0.01 uT/ns;
       the first mismatch run read up to 0.36 uT/ns until the benches kept
       10 ns steps before the read (doc/design_notes.md, section 5)
   * - Two loops own the input common mode in reset.
     - serious
     - The trim is held on 0.3 pF, with a half-size dummy switch, through
       the hold cycle and the reset, and settles freely in the power-on
       reset. pm_cm_bias_reset is replaced by trim_step, because with the
       trim held the plate-bias loop is open in reset by design and has no
       margin to read; what the frame needs is that the trim does not move
       across a reset.
     - offset (trim_step, the control voltage at reset release against
       the end of the window before, within 5 mV)
     - -2.79 mV at tt (signoff sim of the offset bench on 22d1617); the
       mismatch samples at tt spread from -31.0 to +39.5 mV, which no row
       holds
   * - No bench shows recovery from overrange.
     - serious
     - The overrange bench runs +500 mT, 0 and +10 mT frames. Its first
       runs read +1039.6 uT after the clipped frame at tt, because C_INT
       pulled the unbuffered vcm through the reset; vcm is now buffered
       by a class-AB follower pair, and each C_INT plate reaches it
       through 45 kohm (doc/design_notes.md, section 5).
     - overrange (overrange_clip, the output's rise over the last 8 us of
       the window against the first 8 us, below 0.1; overrange_offset
       within 200 uT) at every corner
     - clip_ratio 0.0079 and 0.00037 and the next frame +95.3 and +60.7 uT
       at tt and ss_3v0_m40c (signoff sim of 29d6cd3), 0.021 and +74.4 uT
       at ff_3v6_85c (signoff sim of 22d1617)
   * - The effective capacitance mixed two plateaus.
     - serious
     - Not done (model).
     - model_agree (not built)
     - open

The revised plan's review (section 5, finding 4) asked for a run with a
threshold shift on one follower. It was run with 1 mV in place of 3 mV, as a
gate source on one follower and, separately, on one second-stage input of a
copy of the ota, in the held states of the amp_offset bench at tt: the
unchopped residual reads 1.25 and 1.41 nV, within its 30 nV row (about
3.8 and 4.2 nV for 3 mV if it scales linearly, which was not run).

Minor findings: the mirror bench now has the row mirror_ratio, its ratio
within 3 % of 1/370 (+2.14 % at tt, signoff sim of the mirror bench on the
work tree before 22d1617, which holds the same test_mirror), every xschem
cell is a wired schematic in signal-flow order, and the frame decks keep a
sentence on what each setting does, with the runs behind it in
doc/design_notes.md.

8. Crossings of the Specification's Ranges
==========================================

Each block's shortest bench was run once outside CI at the crossings that
the specification's ranges allow: ss at 85 C and 3.0 V, ff at -40 C and
3.0 V, passives opposite to the transistors at both CI extremes, and the
plate resistance at 0.7 and 1.3 times nominal. The benches were amp_ac,
loop, mirror and startup, on the schematic without mismatch
(records/hall_afe_crossings.toml). doc/records/crossings.txt keeps every
printed line, the commit of each run and the table of rows. The frame
benches (slope, offset, ripple, testmode, overrange, power) and noise were
not run at the crossings.

The table below gives what missed, how the earlier runs of the same
crossings on the frame with slots compared, and where each case stands.

.. list-table::
   :header-rows: 1
   :widths: 24 22 30 24

   * - Case
     - Figure
     - Cause or change
     - Where it stands
   * - cm_out at ss_3v0_85c
     - +30.8 mV against +-10 mV (+14.8 mV on the frame with slots)
     - vcm now sits 40 mV under vdd/2 there (the follower pair's diodes),
       and the CMFB's error pair has less room at ss and 85 C. Not mended.
     - crossing_cm_out in signoff/pending
   * - pm_hold at all six crossings
     - 14.5 to 33.6 degrees against 55
     - The hold loop's second-stage pole, as at the CI corners (section 7).
     - pm_hold in signoff/pending, with the crossings' figures
   * - plateau at 0.7 times the plate resistance
     - 1.48 against the design target of 1.5
     - A lower R_D raises G_D, so omega_u C_INT / G_D falls. The slope row
       at that plate resistance was not run.
     - crossing_plateau in signoff/pending
   * - startup at ff_3v0_m40c and at 1.3 times the plate resistance
     - 11.2 us each, within 50 us
     - Both stopped with "timestep too small" on the frame with slots,
       and ran to their end once the slots were taken out.
     - met
   * - pm_cm_amp_reset at four crossings
     - 74.3 to 82.4 degrees at every crossing (31.9 to 38.8 at four of
       them before)
     - The 30 kohm resistors from the C_INT plates to vcm in reset.
     - met

Every other row that these benches print is met at every crossing: gain
147.0 to 151.8 dB, pm_diff 105.4 to 131.3 degrees, pm_cm_amp 56.5 to 60.0
and pm_cm_bias 89.5 to 91.7 degrees, and mirror_ratio 1.46 to 2.62 %.

9. Reading of the README
========================

.. list-table::
   :header-rows: 1
   :widths: 22 8 26 20 24

   * - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Result
   * - No port table: the output load, iref current and test-mode sign
       were stated nowhere.
     - minor
     - README port table, and test_mode defined in section 2.
     - copies of the loop bench without load and with 2 pF, outside CI
     - stated
