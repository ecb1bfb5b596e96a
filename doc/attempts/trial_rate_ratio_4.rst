================================================
Trial rate ratio, attempt 4: cascode gate raised
================================================

*Change.* The cascode gate was raised, as attempt 6 of the trial time
over tau (design note 57). The note does not say by how much.

*Run.* Schematic runs at the calibrated words 610, 747 and 536 at tt,
ss_cold and ff_hot, with the trial time read from the trial bench.

*Result.* The rate ratio rose to 13.6 to 22.4%. The note gives no corner
for either end of that range. The trial took 1.697, 1.614 and 1.782
ramp time constants at tt, ss_cold and ff_hot (ugf_self 93.3, 88.7 and
98.2 kHz), a wider spread than before.
