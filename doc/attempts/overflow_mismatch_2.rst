==================================================
Overflow mismatch, attempt 2: 17 units and a stack
==================================================

*Change.* The comparator was built with 17 units and a stack, with the
trip current near 22 nA (design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* Thresholds of 89.36, 87.96 and 89.83% FS at tt, ss_cold and
ff_hot. The sigma is 2.47% FS positive and 3.72% FS negative over 6
samples. The sense copies of the drawn output mirror alone move the
threshold by 2 to 4% FS a sign (three seeds), and the bias cell by about
0.45% FS.
