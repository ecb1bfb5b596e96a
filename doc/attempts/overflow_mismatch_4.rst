========================================
Overflow mismatch, attempt 4: stack of 5
========================================

*Change.* As attempt 3, with a stack of 5 (design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* Thresholds of 90.42, 89.16 and 90.65% FS at tt, ss_cold and
ff_hot. The sigma is 2.47% FS positive and 3.72% FS negative over 6
samples, the same figures that the note gives for attempt 2. The sense
copies of the drawn output mirror alone move the threshold by 2 to 4% FS
a sign (three seeds), and the bias cell by about 0.45% FS.
