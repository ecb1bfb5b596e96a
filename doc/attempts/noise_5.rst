=============================================
Noise, attempt 5: filter on the tuning inputs
=============================================

*Change.* Larger capacitors on itl and itr filter the noise of M3, M11 and
the DAC, which the tuning loop passes with gain I_B/I_TUNE below its
bandwidth and near 1 above it. The series resistor was raised with each
capacitor to keep the loss near zero at tt (design note 44).

*Run.* Scratch copies of the core in the noise, loop and ramp decks, noise
at tt. The note does not give the temperature of the noise figures.

*Result.* The table gives each copy.

====== ======== ========== ========================
C (pF) R (kohm) Noise (nA) Loss tt, ss_cold, ff_hot
====== ======== ========== ========================
0.1    60       2.44       0.001, 0.005, 0.010
0.5    90       2.17       0.022, 0.062, -0.008
1.0    150      2.00       -0.056, -0.014, -0.115
1.0    200      2.01       0.009, 0.058, -0.053
====== ======== ========== ========================

The tuning loop's pole is then no longer fixed by the capacitor alone, so
the loss moves by 0.1 over the corners. None of the copies was kept.
