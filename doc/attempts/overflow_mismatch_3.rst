==========================================================
Overflow mismatch, attempt 3: trip current cut eight times
==========================================================

*Change.* The comparator's trip current was cut by a factor of eight
(design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* Thresholds of 91.12, 89.83 and 91.34% FS at tt, ss_cold and
ff_hot. The mismatch samples were not run, so the attempt has no sigma.
