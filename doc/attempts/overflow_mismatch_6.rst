=========================================
Overflow mismatch, attempt 6: stack of 10
=========================================

*Change.* As attempt 4, with a stack of 10 (design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* Thresholds of 90.53, 89.35 and 90.72% FS at tt, ss_cold and
ff_hot. The sigma is 2.83% FS positive and 2.52% FS negative over 20
samples, against 10.1 and 7.3% FS before. The flag delay is 245 ns
against 7 ns, because the trip current is small. The sense copies of the
drawn output mirror alone move the threshold by 2 to 4% FS a sign (three
seeds), and the bias cell by about 0.45% FS.
