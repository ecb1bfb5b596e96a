==========================================================
Overflow mismatch, attempt 5: replica source of long units
==========================================================

*Change.* The comparator's replica source was built as four long units
(design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* Thresholds of 91.07, 89.87 and 91.27% FS at tt, ss_cold and
ff_hot. The mismatch samples were not run, so the attempt has no sigma.
