===========================================
Overflow mismatch, attempt 7: old trip path
===========================================

*Change.* As attempt 6, with the old trip path (design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* Thresholds of 88.54, 86.89 and 89.44% FS at tt, ss_cold and
ff_hot. The sigma is 6.49% FS positive and 6.89% FS negative over 6
samples. With the old trip path the flag trips while the regulating
device XAG still carries about 66 nA, and that current moves
exponentially with the offset of the 1/0.15 first-stage inputs.
