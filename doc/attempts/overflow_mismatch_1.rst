=========================================================
Overflow mismatch, attempt 1: sinks on the bias gate line
=========================================================

*Change.* The comparator's sinks were put on the bias cell's gate line,
with 18 units (design note 58).

*Run.* Overflow bench under ``signoff sim`` on the drawn cells.

*Result.* A threshold of 91.97% FS at tt. The note gives no figure at
ss_cold or ff_hot, and the mismatch samples were not run, so the attempt
has no sigma.
