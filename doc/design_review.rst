===============================
Integrator tile: design review
===============================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete failing cases through
it. The first table lists those findings (R1 to R11) as the plan was then
fixed. The second table lists the cases of a second review of the plan
(S1 to S3). The third lists faults that the first design runs showed (D1 to
D4), with the architecture changes they caused. Each row names the test or
run that covers it.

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
     - Output mirrors moved toward strong inversion. Further steps are open.
     - noise row at 27 C and 85 C.
   * - D4
     - At full-scale input a + input carries only 0.05 uA from its input
       mirror plus I_R/2, so a common mode about 18% above I_B lets the
       common-mode sink collapse it.
     - serious
     - Open. The start-up followers recover the core from the locked state.
     - startup; no bench yet drives the common mode that far in operation.
   * - D5
     - The DAC output settles to 0.2% in 8.4 us at tt and 12 us at ff_hot
       after the word steps from 511 to 512 (DAC settling runs of the cell),
       but a trial changes the word and releases the reset 2 us later. Every
       trial of a search would then run on an unsettled I_TUNE.
     - serious
     - Open. The DAC output mirror must settle within the reset, or the
       controller must hold the new word longer before a trial.
     - no bench yet; the model bench's trial keeps the word of power-up.
   * - D6
     - The DAC reference of 50 nA charges about 2.3 pF of unit gates, so
       I_TUNE appears about 24 us after the supply ramp starts, and a reset
       released 15 us after the ramp leaves the capacitors low.
     - serious
     - Open. The start-up followers recover the core, which then settles
       in about 39 us instead of 20 us.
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
     - Open. Drop the capacitors on itl and itr and use weakly inverted
       regulators there, then add the remaining lag to D.
     - model_agreement at every corner; a trial check of t_flag - 1.8 tau
       at the calibrated word is not built yet.
   * - C2
     - M2 and M5 at L = 5.76 um carry 1.5 to 1.8 times the current per
       square of the 50/2 devices at equal bias, so k is 0.76 to 0.91 across
       the corners instead of 0.5, the calibrated I_TUNE falls and the
       tuning-device noise rises.
     - serious
     - Open. Every device of a translinear loop at one channel length.
     - time_constant_typical at tt; the function bench's tau ratio at the
       other corners (0.82 at ff_hot and 1.15 at ss_cold in its runs).
   * - C3
     - The cascode gates are fixed about 0.1 V above vg while the capacitor
       rises 40 to 80 mV above vg in the low half near full scale, so M2
       falls to 47 to 59 mV of VDS and the open-loop rate at 0.9 FS drops by
       up to 8% at ff_hot, against 0.5% in the calibration budget.
     - serious
     - Open. Cascodes at least five times wider than M2, with the
       capacitor-side PMOS mirror kept in weak inversion.
     - model_agreement; the operating-point table lists VDS - VDSAT of M2.
   * - C4
     - The reset gating ties the mirror gates to the rails, so after release
       the source gate must be pulled back by I_R, about 1.4 us, while each
       + input sees up to 0.275 uA of net sink. The common mode drops by
       about 60 nA for the rest of the trial.
     - serious
     - Open. Keep the mirror gates biased and steer the drain currents to
       a dump node in reset, or leave the feedback on with the reset buffer
       holding the reset level.
     - the model bench prints the common mode at release.
   * - C5
     - The DAC's 1.45 to 2.2 us settling time constant shifts the summed
       count of a trial that starts on a word step, so a die whose best word
       is 372 keeps bit 7 and returns 384 or more.
     - serious
     - Open (as D5).
     - not built yet.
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
     - Open. A buffer margin row, and model words that bracket the
       calibrated word with nonzero lower bits.
     - not built yet.

The reviewer found no fault in the cmfb port change, the reset buffer's
range and offset, the start-up followers (1.6 pA of leakage at ff_hot in
operation), the capacitors on the four signal inputs, the vg diode, the
mirror sizes, the comparator pin levels, D = 5 or the bias and DAC unit
split. Finding C4 concerns the gating method, not the port.
