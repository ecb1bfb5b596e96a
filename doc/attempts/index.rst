===========================
Attempts on the missed rows
===========================

Ten rows of the specification and of the project are measured, missed and
open. Each attempt to meet one of them has its own record, which gives the
change, the run that measured it and the figure it gave, as the design
failure notes report them. Where a note gives no run or no figure for an
attempt, the record says so. The two overflow mismatch rows share one set
of records, because every attempt changed the comparator for both signs.

1. Rows and records
===================

The table gives each row with its limit, the best figure of its attempts
with the run that made it, and its records.

.. list-table:: Missed rows, best figures and attempt records.
   :header-rows: 1
   :widths: 18 18 34 30

   * - Row
     - Limit
     - Best figure
     - Records
   * - noise
     - 2 nA at most, tt at 27 C and 85 C
     - 2.00 nA on a scratch copy of the core at tt, not kept (attempt 5).
       2.40 nA at 27 C and 2.37 nA at 85 C, noise bench at tt
       (attempt 3)
     - ``noise_1.rst``, ``noise_2.rst``, ``noise_3.rst``,
       ``noise_4.rst``, ``noise_5.rst``
   * - overflow_mismatch_positive
     - Sigma 0.3% FS at most, 20 samples
     - 1.82% FS over 20 samples at tt, overflow bench on the drawn cells,
       current-balance comparator (attempt 8)
     - ``overflow_mismatch_1.rst`` to ``overflow_mismatch_8.rst``
   * - overflow_mismatch_negative
     - Sigma 0.3% FS at most, 20 samples
     - 1.52% FS in the same run (attempt 8)
     - ``overflow_mismatch_1.rst`` to ``overflow_mismatch_8.rst``
   * - calibration_threshold_mismatch_positive and _negative
     - Sigma 0.3% FS at most, 20 samples
     - 1.08% and 0.97% FS in the same run (attempt 8)
     - ``overflow_mismatch_8.rst``
   * - loss
     - -0.02 to 0.02 at every corner
     - 0.0207 to 0.0216 at the three corners with the current-balance
       comparator (attempt 1)
     - ``loss_1.rst``
   * - stability_comparator
     - 45 deg at least
     - 64 deg or more at 1.0 and 1.8 uA, 15.3 to 44.0 deg at 0.26 uA
       (attempt 2)
     - ``stability_comparator_1.rst`` to ``stability_comparator_4.rst``
   * - loss_mismatch
     - -0.02 to 0.02 in each of 20 samples
     - -0.024 to 0.022 with 4 samples outside, ramp bench on the drawn
       cells, kept (attempt 3)
     - ``loss_mismatch_1.rst``, ``loss_mismatch_2.rst``,
       ``loss_mismatch_3.rst``, ``loss_mismatch_4.rst``
   * - trial_rate_ratio
     - -2 to 2%
     - +0.9% at tt and -2.0% at ss_cold, trial bench, no ff_hot figure
       (attempt 2). +1.4 to +3.8% at the three corners, commit e45cf1e
       (attempt 3)
     - ``trial_rate_ratio_1.rst``, ``trial_rate_ratio_2.rst``,
       ``trial_rate_ratio_3.rst``, ``trial_rate_ratio_4.rst``
   * - excess_phase
     - 10 deg at most at 100 kHz
     - 7.3 to 8.6 deg on a scratch copy of the core at tt, not committed
       (attempt 2). 15.2 to 16.5 deg at the three corners, commit e45cf1e
       (attempt 3)
     - ``excess_phase_1.rst``, ``excess_phase_2.rst``,
       ``excess_phase_3.rst``

Some changes in the notes bear on these rows but are not recorded as
attempts on them. The two comparators of design note 26 were judged on
the nominal overflow thresholds and have no sigma. The ten changes of
design note 57 aimed at the trial time over tau, and only its attempt 6
(trial rate ratio, attempt 4) has a rate ratio. Design note 68 cut the
series resistors from 45 to 24 kohm for the loss at the calibrated word,
and gives no figure for the loss samples, the rate ratio or the excess
phase with them.

2. Analyses
===========

The table names the design notes that analyse the cause of each row.

.. list-table:: Analyses of the missed rows.
   :header-rows: 1
   :widths: 30 70

   * - Row
     - Analysis
   * - noise
     - Design note 44, the floor of 1.6 nA from the tuning devices
   * - overflow_mismatch_positive, overflow_mismatch_negative
     - Design note 23, the error terms outside the comparator, and design
       note 58, the trip path
   * - loss_mismatch
     - Design note 65, the loss shares of the device groups, and design
       note 61, the scatter of the fixed seeds after a layout edit
   * - trial_rate_ratio
     - Design note 39, the cascodes starving M2 and M9 near full scale
   * - excess_phase
     - Design note 21, the lag of each stage of the loop
   * - loss
     - Design note 76, the ramp's early rate after the release
   * - stability_comparator
     - Design note 80, the clamp's gm over its current range
