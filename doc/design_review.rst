===============================
Integrator tile: design review
===============================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete failing cases through
it. The first table lists those findings (R1 to R11) as the plan was then
fixed. The second table lists the cases of a second review of the plan
(S1 to S3). The third lists faults that the first design runs showed (D1 to
D6), with the architecture changes they caused, and the fourth the review
of those changes (C1 to C7). The fifth lists the faults of the second
design runs (E1 to E9) and the sixth the review of the plan as changed for
them (F1 to F10). The seventh is the review of the changed calibration
sequence and model characterisation (G1 to G8), made by a reviewer who had
only the specification and the changed plan. The eighth is the review of
the calibration mode and the current-balance comparator (H0a to H8), and
the ninth lists faults found later in the signed-off figures (I1 to I4).
Each row names the test or run that covers it.

1. First review of the plan
===========================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At tt and word 563, a step raised on the release edge adds the input
       mirror and capacitor mirror lag and a slow comparator to the count,
       so 1.8 tau + d = 2865 ns calibrates to 111 to 130 kHz.
     - blocking
     - The step is raised at the start of the reset interval, the comparator
       resolves the ramp within 30 ns with its summing node held near the
       mirror diodes, and the count starts D cycles after release.
     - ugf_calibrated and model_agreement at every corner; the model bench
       prints the flag delay.
   * - R2
     - At tt, 27 C and 85 C, M3 is forced to I_TUNE, so its shot noise
       reaches the output with gain I_B/I_TUNE. With I_B = 0.75 uA the total
       is 2.2 to 2.8 nA against 2 nA.
     - blocking
     - I_B = 0.55 uA, DAC output copies and output mirrors in strong
       inversion with long channels.
     - noise row at 27 C and 85 C; the noise bench writes each device's
       share.
   * - R3
     - At tt with 20 mismatch samples and 100 um2 devices the core alone
       gives 21 nA of offset sigma against 20 nA, and a 20-sample sigma
       scatters by 16%.
     - serious
     - I_B = 0.55 uA, a 16 nA design target, 100 um2 or more for M2, M5,
       M19 and M20 where their pole allows, matched injection copies.
     - offset_sigma and loss_mismatch.
   * - R4
     - At ss_cold the summing node sources through one PMOS copy and sinks
       through two NMOS mirrors, so channel-length modulation moves the
       threshold to 91.2%, with the opposite sign at 1.98 V.
     - serious
     - The summing node is held near the mirror diodes' voltage, and I_TH
       passes through a chain like the sinking copies.
     - overflow_positive and overflow_negative at every corner.
   * - R5
     - A ramp to 0.9 FS within 30 us lags the comparator by 1.1% to 3.3% of
       FS.
     - serious
     - Static thresholds from DC sweeps in unity feedback; the dynamic delay
       goes into the model.
     - overflow bench.
   * - R6
     - A fixed reset level gives a common mode of I_B word/563 at release,
       0.34 to 1.36 uA over the trial words, and the common-mode loop needs
       6.4 us to recover.
     - serious
     - A replica half fed by I_B and a third DAC output sets vg and the
       reset level.
     - startup at every corner and the common mode at release printed by
       the model bench.
   * - R7
     - No run puts the controller on the transistor tile, so the step and
       reset alignment, D and the synchroniser are never simulated together.
     - serious
     - The model bench runs the controller in d_cosim with the transistor
       tile through one trial and the same trial on the model.
     - model_agreement at every corner.
   * - R8
     - The plan's 120 core-minutes is 60 minutes on two cores and omits the
       drawn configurations, the faults and the flow.
     - serious
     - An itemised 61 core-minute budget, 3 us ramps, faults on short
       benches.
     - wall time of the CI run, given in each landing note.
   * - R9
     - An input pole at 0.15 tau biases a single-exponential fit of the
       unity-feedback step to a tau ratio of 0.82.
     - minor
     - tau is the area of 1 - y/y_inf, the closed loop's first-order
       coefficient.
     - time_constant_typical.
   * - R10
     - A 3-sigma offset adds 0.9% to the calibrated frequency, not 0.2%.
     - minor
     - Budgeted at 3 sigma for silicon; the corner rows carry no mismatch.
     - the datasheet's calibration error table (not yet written).
   * - R11
     - At I_B = 0.75 uA the output mirrors drew 5.25 uA and the tile 35 uW.
     - minor
     - Re-budgeted at I_B = 0.55 uA.
     - power row.

2. Second review of the plan
============================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The calibrated count is proportional to the sum of the two
       thresholds, and summing cancels offset but not threshold error. With
       25 um2 copies and threshold mirrors the threshold sigma is about 2% FS
       a sign, so the calibrated frequency scatters by 1.6% sigma between
       tiles while every corner row passes.
     - serious
     - The threshold sigma is budgeted at 0.3% FS a sign, which adds 0.7%
       at 3 sigma to the calibrated frequency. The overflow rows run with
       fixed-seed mismatch in the project's own rows.
     - overflow_mismatch_positive and overflow_mismatch_negative (project
       rows, 20 samples at tt).
   * - S2
     - The state of tile_reset and of the steps outside a search was
       undefined, and after power-up or done nothing released the tile.
     - serious
     - The controller has a run input. tile_reset is high while rst_n is
       low, equals !run outside a search, and both steps are low outside
       trials.
     - the controller testbench checks power-up, done and the first run.
   * - S3
     - Calibrated frequency and linearity are bound on the extracted layout
       at every corner, but a drawn cell's own configuration carries one row,
       and no run holds all four drawn cells extracted together.
     - serious
     - The plan gains a tile netlist with the core, both mirrors and the
       common-mode feedback extracted together, on which ugf_calibrated and
       linearity run at every corner and the other rows are rerun.
     - not built yet; listed as pending until the cells are drawn.

3. Faults found by the first design runs
========================================

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At power-up with reset held, the common-mode feedback current flowed
       through the reset switches into the reset level, which only I_TUNE
       fed. The capacitors stayed low, M3 turned off and the core locked
       with its common mode at several microamperes.
     - blocking
     - The common-mode feedback is off in reset (new port rst of the cmfb
       cell), a buffer with a 2 I_B tail drives the reset level, and two
       long-channel followers lift a capacitor whose tuning input has risen
       to the rail.
     - startup at every corner, which fails unless the output and its
       common mode settle inside the class-A window.
   * - D2
     - In weak inversion the capacitor mirror's gate capacitance adds to the
       integration capacitor, and its lag builds up after release, so a
       large M19/M20 pair biased the ramp fit toward a loss of 0.12.
     - serious
     - M19 to M22 at 100 um2 and W/L 1.
     - loss and loss_mismatch.
   * - D3
     - The kit's BSIM4 noise of a weakly inverted device is about 1.7 times
       2qI (single-device .noise run, 110 nA), so the tuning devices alone
       reach 1.7 nA of the 2 nA budget.
     - serious
     - Output mirrors moved toward strong inversion, DAC copies on a
       low-noise mirror. The row stays missed at 2.52 nA with five recorded
       attempts (design notes 10, 18, 30, 44).
     - noise row at 27 C and 85 C.
   * - D4
     - At full-scale input a + input carries only 0.05 uA from its input
       mirror plus I_R/2, so a common mode about 18% above I_B lets the
       common-mode sink collapse it.
     - serious
     - One common-mode sink shared by both + inputs through a split pair,
       so a starved + input stops above its loop source (design note 31).
     - overload_recovery at every corner; a +-FS run with the common mode
       23% above I_B at tt (design note 32).
   * - D5
     - The DAC output settles to 0.2% in 8.4 us at tt and 12 us at ff_hot
       after the word steps from 511 to 512 (DAC settling runs of the cell),
       but a trial changes the word and releases the reset 2 us later. Every
       trial of a search would then run on an unsettled I_TUNE.
     - serious
     - Every DAC bit steers its current, so no unit node moves with the
       word (design notes 14, 29).
     - dac_settling at every corner (project row, at most 0.2%).
   * - D6
     - The DAC reference of 50 nA charges about 2.3 pF of unit gates, so
       I_TUNE appears about 24 us after the supply ramp starts, and a reset
       released 15 us after the ramp leaves the capacitors low.
     - serious
     - A 200 nA DAC reference and a stronger bias level shift, which also
       removed the lock at ss_cold (design notes 16, 17).
     - startup at every corner.

4. Review of the changed plan
=============================

The changes of the first design (the plan changes document) were reviewed
in the same way, by a reviewer who had only the specification, the plan and
the list of changes. It worked the cases below by hand from single-device
runs of the kit's models, and ran no circuit of the project. Each finding
that is not fixed yet stands in the list of open items.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The 0.25 pF on itl and itr makes the tuning loop lag the capacitor by
       about 200 ns (0.27 pF against I_TUNE times a regulator gm/I of 11 to
       12.5 per volt). The count then measures 1.8 tau plus that lag, which D
       does not cover, so a search on silicon returns a frequency 7% to 8%
       high, and the lag at word 512 differs from the one fitted at word 704.
     - blocking
     - 0.1 pF on itl and itr and a series resistor on each capacitor.
       Weakly inverted regulators locked the core (design note 40). A half
       now takes 1.72 to 1.80 ramp time constants.
     - trial bench and ugf_self at every corner; model_agreement.
   * - C2
     - M2 and M5 at L = 5.76 um carry 1.5 to 1.8 times the current per
       square of the 50/2 devices at equal bias, so k is 0.76 to 0.91 across
       the corners instead of 0.5, the calibrated I_TUNE falls and the
       tuning-device noise rises.
     - serious
     - Every device of a translinear loop at L = 2 um.
     - time_constant_typical at tt; the function bench's tau ratio at the
       other corners.
   * - C3
     - The cascode gates are fixed about 0.1 V above vg while the capacitor
       rises 40 to 80 mV above vg in the low half near full scale, so M2
       falls to 47 to 59 mV of VDS and the open-loop rate at 0.9 FS drops by
       up to 8% at ff_hot, against 0.5% in the calibration budget.
     - serious
     - Cascodes of W/L 25 and a weakly inverted capacitor mirror. M2 to M9
       still sit at 0.06 to 0.08 V in the low half at 0.9 FS. A cascode
       bias 0.1 V higher raised that to 0.13 V but bent the trial rate by
       22 to 40% (finding F3), so it stays open.
     - trial_rate_ratio; model_agreement.
   * - C4
     - The reset gating ties the mirror gates to the rails, so after release
       the source gate must be pulled back by I_R, about 1.4 us, while each
       + input sees up to 0.275 uA of net sink. The common mode drops by
       about 60 nA for the rest of the trial.
     - serious
     - Gates stay biased in reset and the currents go to dump nodes. Over
       the first 2 us after release the common mode stays within 4.4% of
       its settled value at tt (design note 35).
     - the trial bench, which fails unless the common mode at each release
       lies within 0.4 to 0.7 uA.
   * - C5
     - The DAC's 1.45 to 2.2 us settling time constant shifts the summed
       count of a trial that starts on a word step, so a die whose best word
       is 372 keeps bit 7 and returns 384 or more.
     - serious
     - Fixed with D5.
     - dac_settling at every corner.
   * - C6
     - I_TUNE is zero for about 24 us after the supply ramp, and the
       controller may start a search before that, which times out or returns
       a word 50% off.
     - serious
     - Open. Hold off start for 4096 cycles after rst_n and retry a timed-out
       trial.
     - not built yet.
   * - C7
     - The reset buffer is a feedback amplifier without a margin row, and the
       two model words 448 and 704 have the lower five bits at zero, so the
       sub-reference half of the DAC is not characterised for the model.
     - minor
     - A buffer margin row (design note 36). The model words are open.
     - buffer_margin at every corner (project row); model words not built
       yet.

The reviewer found no fault in the cmfb port change, the reset buffer's
range and offset, the start-up followers (1.6 pA of leakage at ff_hot in
operation), the capacitors on the four signal inputs, the vg diode, the
mirror sizes, the comparator pin levels, D = 5 or the bias and DAC unit
split. Finding C4 concerns the gating method, not the port.

5. Faults found by the second design runs
=========================================

The first whole tile on transistors was run through the trial, loop-phase,
overload and crossed-corner runs. The faults below changed the core, the
mirrors, the DAC and the common-mode feedback (the plan changes document).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A +50% half reached its flag 2.07 ramp time constants after release
       at tt, so the controller would count 656 against 573 and settle near
       114 kHz (design note 20).
     - blocking
     - One channel length in the loops, cascodes of W/L 25, a short output
       mirror and series resistors. A half now takes 1.75, 1.72 and 1.80 ramp
       time constants at tt, ss_cold and ff_hot (notes 38, 39, 42).
     - ugf_self and the trial bench at every corner.
   * - E2
     - The open-loop rate fell 15% from 0.2 to 0.9 FS at every corner, and
       with small cascodes 19%, because M9 left saturation at 0.7 uA.
     - serious
     - Cascodes of W/L 25 (note 39). The rate ratio is now 3.8, 1.4 and
       3.6% at tt, ss_cold and ff_hot against 2%.
     - trial_rate_ratio (pending).
   * - E3
     - The tuning regulators M14 and M18 kept 18 mV of saturation margin at
       +0.9 FS at tt, and weakly inverted ones locked the core in its DC
       operating point at +0.9 FS (note 40).
     - serious
     - Regulators kept at 1/4. The stability bench starts each operating
       point from y = 0, because a step straight from +0.9 FS found a state
       with y = -1.02 uA at -0.9 FS.
     - stability at y = 0 and +-0.9 FS at every corner.
   * - E4
     - At ss_cold the bias pin rose to 2.5 V during the supply ramp and the
       core locked after release with its common mode at 2.56 uA.
     - blocking
     - Stronger level shift in the bias cell (note 16).
     - startup at every corner.
   * - E5
     - The loop lagged an ideal integrator by 29.8 deg at 100 kHz. The
       capacitor mirror, whose time constant is 2 C_d5/C of tau whatever its
       size, needs 100 um2 for the offset (note 37).
     - serious
     - Series resistors, 0.1 pF on the tuning inputs, short output mirror.
       Now 15.5 deg at tt and 16.5 deg at ff_hot, three attempts recorded
       (note 21).
     - excess_phase (pending).
   * - E6
     - The DAC's first low-noise mirror used pfet_01v8_lvt, which is not a
       device of the specification.
     - serious
     - pfet_01v8 copies with a level-shift follower (notes 27 to 29).
     - tests/test_netlist.py fails on any other device or a MOSFET
       without junction areas.
   * - E7
     - After a half that overshot to 1.14 FS the reset level rose to 0.91 V
       and the buffer slewed it back at 70 mV/us, so the next half started
       with its common mode at 0.35 uA at ff_hot (note 43).
     - serious
     - Reset buffer tail of 4 I_B.
     - trial bench at every corner (common mode at each release).
   * - E8
     - The half-width common-mode sense copy gave 0.58 to 0.68 of its
       diode's current, and the output common mode sat at 0.47 to 0.64 uA
       depending on the pairing.
     - serious
     - Sense copies and reference halves built from unit devices. The
       common mode is 0.54 to 0.55 uA at every corner (note 41).
     - the trial bench's common mode at release; stability at +-0.9 FS.
   * - E9
     - The overflow threshold's sigma is 7.2% FS a sign over 16 of 20
       samples, and the sense copies alone give 1.9% (note 23).
     - serious
     - Open. It needs sense copies of about 80 times the area, or another
       way to sense. On the second core, with the overflow bench as slow
       ramps, 19 of 20 samples gave 74.7 to 104.6% FS positive (sigma 8.4%)
       and 74.1 to 97.6% FS negative (sigma 6.4%) (note 53).
     - overflow_mismatch_positive and _negative (pending).
   * - E10
     - The stability bench found no crossover at -0.9 FS at tt under the
       sign-off run and at the crossed corner fs, with y = -1.02 and
       -1.004 uA. The points broke KCL across the series resistors by up to
       1 uA, and a transient from the tt point returned to -0.90 uA
       (note 50).
     - serious
     - Operating points at a relative tolerance of 1e-5, and a check that
       stops the bench on any point with more than 1 uV across the series
       resistors. The overflow bench ramps in a transient (note 51).
     - stability at every corner; the fs crossing rerun as a plain deck.
   * - E11
     - With the drawn cells the overflow threshold at ss_cold fell to
       88.95% FS, because the threshold moved 1.9% FS over the corners.
     - serious
     - Two long trim devices and one stacked pair of units in each
       comparator, 0.6% FS over the corners (note 52).
     - overflow_positive and overflow_negative at every corner.
   * - E12
     - A single W = 8 um PMOS of the kit's model has about ten times the
       output conductance of the two 4 um fingers that are drawn, so the
       schematic's input-mirror copy error at ss_cold (1.07%) was not that
       of the layout (0.10%). Magic adds 54.7 fF between the plates of each
       capacitor unit, so the drawn core's time constant is about 8% above
       the schematic's (note 54).
     - moderate
     - The tile benches simulate the four drawn cells. The calibration
       takes up the time constant.
     - every tile row on the extracted cells; the block rows of the four
       drawn cells.
   * - E13
     - At the eight crossed corners on the drawn cells no row was missed,
       but the loss came to -0.018 and 0.018 at ss 1.98 V, 0 C and ff
       1.62 V, 85 C, and after a -2 FS overload at ff_hot the starved +
       input fell 6 mV below its loop source (design notes 62, 63).
     - moderate
     - The split pair's source is set by a level shifter that copies the
       loop sources' bias. The starved input keeps 34, 90 and 44 mV at tt,
       ss_cold and ff_hot, and the pair keeps only 0.08 V at +-1 FS at
       ff_hot (note 67).
     - crossed-corner record (note 62); overload at every corner.
   * - E14
     - The loss over 20 mismatch samples spreads with a deviation of 0.011
       to 0.016, because the reset level is set open loop while the
       common-mode feedback settles to its own setpoint inside the fit
       window. Half of the variance is in the reset level chain (note 65).
     - serious
     - Open after three recorded attempts. A reset that releases at the
       common-mode loop's setpoint is the proposed change of plan.
     - loss_mismatch (pending).
   * - E15
     - Every tile bench ran at word 563, where the drawn tile runs at
       87 kHz at tt. At the words that the calibration returns the loss was
       -0.029, -0.031 and -0.021, so the loss row passed while the
       calibrated tile missed it (note 68).
     - blocking
     - The ramp bench moves to the word of 100 kHz before its fit, and the
       series resistors are 24 kohm. The loss at the returned word is
       -0.010, -0.013 and -0.006, and ugf_self 100.7, 97.8 and 103.6 kHz.
     - loss and loss_mismatch at the word of 100 kHz; ugf_self.
   * - E16
     - At the crossing ff, 1.98 V, 85 C with res and cap high the loss at
       the word of 100 kHz is -0.027 (note 69).
     - serious
     - Open. The advance R C follows the passive corner while tau is held by
       the calibration (F1).
     - crossed-corner record (note 69).

6. Review of the second changed plan
====================================

The plan changes document, after the changes of section 5, was given with
the specification and the original plan to a reviewer who had no part in
the design. It worked the cases below from single-device runs of the kit's
models and a behavioural model of the two halves with the series resistor and capacitor,
and read no netlist of the project.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With a trial time of 1.68 tau at ss_cold and 1.81 at ff_hot the
       search returns 93.3 kHz at ss_cold. R C is an absolute time that the
       calibration does not scale, and R and the MIM both rise at the slow
       corner.
     - blocking
     - Open. The committed tile gives 1.72 to 1.80 (E1), inside 5% with D
       centered. The reviewer proposes a linear feed-forward of a copy of
       the input into the output, whose advance scales with tau.
     - ugf_self at every corner and at the crossed passive corners.
   * - F2
     - Read from the plan text, the split pair's gate sat near 0.44 V, which
       leaves the shared sink below ground.
     - blocking
     - The text was wrong. The gate is near 1.1 V and the shared node at
       0.32 to 0.44 V (DC operating point of the tile at each corner); the
       text is corrected.
     - stability_cmfb; overload_recovery.
   * - F3
     - The cascode gate at vg + 0.1 V leaves M2 to M9 at 40 to 67 mV of
       drain voltage at 0.3 to 0.7 uA, under the 4.6 phi_t of weak-inversion
       saturation.
     - blocking
     - Open. The tile's own operating points give 0.06 to 0.08 V in the low
       half at 0.9 FS and 0.11 to 0.14 V at y = 0. A gate 0.1 V higher
       cleared it but moved the trial rate ratio to +22 to +40%.
     - trial_rate_ratio; model_agreement.
   * - F4
     - The phase advance is not a pure advance at large signal. The behavioural
       model gives a rate ratio of 1.05 to 1.16 from 0.2 to 0.9 FS.
     - serious
     - Open, as F1. The transistor trial gives 1.4 to 3.8%.
     - trial_rate_ratio.
   * - F5
     - The DAC's follower line pg sits at 0.16 to 0.18 V at full scale at
       1.62 V, 0 C (ss and sf), too low for a cascoded sink.
     - serious
     - None needed. At 1.62 V and 0 C the cascode keeps 64 to 74 mV at full
       scale, a unit loses about 1%, the DAC error stays at 0.043% or less
       and the loop keeps 72.9 deg (design note 63).
     - dac_settling and startup at ss_cold and at sf, 1.62 V, 0 C.
   * - F6
     - The threshold sigma from the PMOS 4/4 sense copies alone is 2.2% FS,
       3 sigma of 5.1% on the calibrated frequency.
     - serious
     - Open (E9).
     - overflow mismatch rows.
   * - F7
     - With the reset switches on the node side of R the reset residual
       reaches 0.21% of the summed count at high R and C, 85 C.
     - minor
     - The plates differ by at most 0.23 mV at release. What moves the
       count is the common state after a 2 us hold: the -50% half runs
       0.20 to 0.60% long, and 0.03% after 6 us (design note 64). Open for
       the controller's reset hold.
     - trial bench at ff_hot and at tt with res and cap high, 85 C.
   * - F8
     - The series resistors add 0.37 nA of noise, which the budget lacks.
     - minor
     - Added to the noise record (note 44).
     - noise row.
   * - F9
     - k = 0.81 and 1.8 pF do not give tau = n phi_t C/I_TUNE.
     - minor
     - The text now gives the working k of about 0.71 from the same runs.
     - time_constant_typical.
   * - F10
     - The 8/8 input mirror lags 4.4 to 5 deg at 100 kHz at 0.55 uA and
       15 deg at 0.1 uA, and is not budgeted.
     - minor
     - Kept for the offset (a 4/4 mirror gives about 21 nA). Budgeted in
       the loop-phase record (note 21).
     - excess_phase.

The reviewer found no fault in the small-signal advance of the series resistors, the model's
flag delay over the word range, the offset budget (14.7 nA recomputed),
the power (about 43 uW by its count, 37.7 uW simulated), the reset buffer,
the tile-to-tile and core-output headroom (10 mV of margin at sf, 1.62 V,
0 C), the loop sources, the start-up followers, the DAC mirror's loop and
the controller's count and time-out.

7. Review of the changed calibration sequence and model
=======================================================

The plan changes under review are the start hold-off of 4096 cycles, the
retry of a timed-out trial at midscale, the 600-cycle reset hold, and the
model characterised from trials at words 459 and 811.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The hold-off counts from rst_n, not from a valid supply. With rst_n
       released at the start of a 1 ms supply ramp the tuning current comes
       up 194 us after rst_n, both midscale attempts time out and the
       search ends with error.
     - serious
     - The datasheet requires rst_n to be released after the supply is
       within range. A bias-good flag or a bounded repeat of the midscale
       trial is open.
     - logic bench, case "first run" (current held at zero for 24 us after
       rst_n); early release open.
   * - G2
     - Only a time-out starts the retry. A tuning current that arrives
       10 us into the first count gives a long but valid count at midscale
       (1610 > 573), so bit 9 is kept, which is wrong for a tile that
       calibrates below 512.
     - serious
     - Covered for a supply that is valid at rst_n, because the hold-off
       ends 17 us after the current is up. An implausible midscale count
       as a retry cause is open.
     - logic bench, cases "first run" and "late current".
   * - G3
     - With trial time over tau of 1.75, 1.72 and 1.80 and D = 5 the
       calibrated frequency is 97.2, 95.6 and 100.0 kHz, and 94.2 kHz at
       ss_cold with quantisation and the model.
     - serious
     - The ratios are from an earlier core. The drawn tile calibrates to
       101.2, 102.1 and 100.4 kHz and its own trial count gives 100.7, 97.8
       and 103.6 kHz (clean-clone .ci/run of commit e415cc3).
     - ugf_calibrated and ugf_self at every corner.
   * - G4
     - The hold-off and the longer holds lengthen the transistor trial with
       the controller in d_cosim from 9.8 us to 58.8 us simulated.
     - serious
     - The d_cosim wrapper sets the hold-off to 16 cycles, because the
       bench's supply is up from time zero and the tile has sat in reset
       for 10 us. The transistor trial runs beside the model's block runs.
       A 600-cycle hold before the positive half only is not adopted,
       because no run shows that half unchanged by the shorter hold at
       every corner.
     - model bench; the hold-off in the logic bench and the reset test.
   * - G5
     - A negative start lag or flag delay in the model is taken as a huge
       delay or clamped to zero, 3.3% of a half for a lag of -95 ns.
     - serious
     - The model starts its ramp ahead of the release for a negative lag
       and arms a flag ahead of its crossing for a negative delay.
     - tests of the model (negative flag delay, every term against the
       law).
   * - G6
     - Offset and reset level counted twice when the per-half fit also
       absorbs them.
     - minor
     - The fit holds the ramps' offset and each half's release level fixed
       and fits only lag, bend and tau.
     - tests of the model fit (known tile).
   * - G7
     - Characterisation trials with 200-cycle holds would run the negative
       half long by 0.4 to 1.2% of that half.
     - minor
     - The trial bench holds 6 us before the negative half, as the
       controller does, and the agreement is read on analog crossing
       times.
     - model_agreement at every corner.
   * - G8
     - start has no synchroniser, and run, error after a retry and the
       state after error are not defined.
     - minor
     - start now passes two synchroniser stages. error is raised only when
       the search stops, and the word then stays at the failed trial's
       word with busy low. run only releases the tile between searches.
     - logic bench (start during the hold-off, start held high through
       rst_n, recovery after error).

The reviewer found no fault in the search length (0.62 ms at most, about
0.22 ms at a calibrated corner), the retry's cost, the time-out margin with
the longer hold, the trial words against the 459 to 811 bracket, the flag
delay extrapolated in rate, the reset level on the summed count, and the
lower five DAC bits.

8. Review of the calibration mode and the current-balance comparator
====================================================================

The plan change under review is the calibration mode of the overflow
comparator, with the tile's cal input driven by the controller's busy
output, and the comparator that sets its thresholds by a current balance
(architecture changes, section 4.1). The first two rows are the faults that
led to the change. The reviewer worked the cases H1 to H8 from the
specification and the changed plan alone, and assumed an Avt of
5.46 mV um for nfet_01v8, Cox near 8.3 fF/um2 and n = 1.3 where the plan
gives no figure.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H0a
     - Calibrated by its own trials, a tile with mismatch lands between
       72 and 109 kHz: the thresholds scatter by 16.1% and 9.2% FS sigma,
       from the first stage's voltage offset at a 66 nA trip current and
       from the sense copies.
     - serious
     - Current-balance compare nodes, and in calibration mode the pin
       devices themselves in the comparator (design note 75).
     - ugf_mismatch_self over 20 samples at tt; calibration_threshold and
       its mismatch rows; overflow_mismatch rows.
   * - H0b
     - A trial on a tile whose output in reset sits 40 to 90 nA off zero
       stops the measurement at its first profile level.
     - serious
     - Every level of a half is read from the output at its release
       (design note 78).
     - test of the trial on release levels 5% FS above and below zero.
   * - H1
     - The threshold reference is not budgeted. Each comparator copies one
       diode, so a relative error of the bias cell's threshold current and
       of the diode against the units moves both thresholds and the
       calibrated frequency together, 1.1 to 3.1% at one sigma for the
       unit sizes assumed.
     - serious
     - The diode is eight 1/16 units and each compare node nine, so a unit
       pair matches to about 0.6%. The bias cell's 0.8% FS remains, and
       the calibration-mode sigma is 1.08% and 0.97% FS over 20 samples.
       The rows at 0.3% FS stay missed.
     - calibration_threshold_mismatch rows; ugf_mismatch_self.
   * - H2
     - The far output's sourcing copy against the real far pin current
       at 0.1 uA adds about 0.57% FS a sign.
     - minor
     - Accepted. It is part of the 1.0% FS calibration-mode sigma.
     - calibration_threshold_mismatch rows.
   * - H3
     - The count offset of 5 cycles is stale for the new comparator's
       flag delay.
     - serious
     - The flag leads the static crossing by up to 32 ns. The offset is
       now built from the latency, a flag delay of -2 cycles and the
       trial's excess of 12 cycles over 1.8 tau (design note 77).
     - flag_delay row at every corner; ugf_calibrated and ugf_self.
   * - H4
     - 22.5% FS of hysteresis releases the flags near 67.5% FS: a DC
       sweep from the far side would read the release, the model would
       miss the flag's fall, and a 0.95 FS sine keeps the flag up longer.
     - minor
     - The overflow bench ramps out from zero and back, and reads the
       threshold on the rise and the release on the fall, 79.4% FS at tt
       (11% FS of hysteresis). The model takes the hysteresis from that
       run. A hysteresis on the detector alone leaves the clamp loop at low
       current after a trip, where it chattered.
     - overflow bench; model test of the release level.
   * - H5
     - After a trip the amplifier must slew the clamp's gate back before
       the flag can fall, 4.7 to 84 us for large clamp devices, against
       the 6 us reset hold.
     - minor
     - The clamp and its copies are 0.5/4 units, about 90 fF with the
       0.2 pF, slewed by 0.11 uA. Every trial's halves start with their
       flag low.
     - calibration and model benches (trials at three words a corner);
       logic bench (wrong flag).
   * - H6
     - The clamp loop's stability and the amplifier's headroom are not
       stated. As the clamp current approaches zero its phase margin does.
     - minor
     - A 250 kohm resistor in series with the 0.2 pF moves the Miller
       zero. The clamp loops are probed at 1.0, 1.8 and 0.26 uA: 64 deg
       or more at the first two, 15 to 44 deg at 0.26 uA, where the loop
       rings before the trip (design note 80). Open.
     - stability_comparator at every corner (missed).
   * - H7
     - The CPU budget is over before the mismatch trials are added.
     - minor
     - The mismatch trial runs in the ramp bench after the ramps of each
       sample, and the model and calibration benches take their trials
       from their ramp runs.
     - CI time of the clean-clone run.
   * - H8
     - It is not stated when cal is high. With cal low in a trial the old
       spread returns; with cal high in use the pins carry the copies.
     - minor
     - busy, which drives cal, is high for the whole search and low when
       idle, done or stopped with error. The trial and ramp benches drive
       cal high for their trials and every other bench low.
     - logic bench; model bench (cal from busy).

The reviewer found no fault in the mode switches' headroom at ss_cold
and ff_hot, the coupling of a trip into the pins when the node is held, an
undefined busy at power-up (the core is held in reset), cal falling at the
end of a search, or the comparator's power.

9. Faults found in the signed-off figures
=========================================

The table lists faults found after the calibration mode, in rows that had
passed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - The replica regulator loop, MR14 from d4r to s34r, was never probed
       and had 33.8 deg at tt.
     - serious
     - 0.25 pF MIM from d4r to vss, 62.7 deg or more (design note 82).
     - stability_regulators at every corner.
   * - I2
     - Linearity compared settled levels, where loop gain hides the
       integrator, and read 0.003 to 0.008% FS.
     - serious
     - Step responses compared over 10% to 90% of the larger step, at the
       returned word (design note 83).
     - linearity at every corner.
   * - I3
     - The datasheet compared a loss of -0.009 to -0.004 with the original
       and did not name the ramp or fit window behind g.
     - minor
     - Section 3 figures, marked missed, and the ramp's input and window
       stated once.
     - datasheet sections 3 and 6.5.
   * - I4
     - In one mismatch sample the negative flag rises again 0.53 us after
       its release, and the release moves y by 3.6% FS at tt.
     - serious
     - Open (design note 84).
     - overflow rows over 20 samples (not measured).
