===========================================
Loss mismatch, attempt 2: M3 and M4 doubled
===========================================

*Change.* As attempt 1, with M3, M4 and their replicas doubled, on the
schematic and on the drawn cells (design note 65).

*Run.* Ramp bench under ``signoff sim``, nominal at tt, ss_cold and
ff_hot, and 20 fixed-seed samples at tt.

*Result.* The table gives both runs.

========= ======================= ========================== =======
Cells     Nominal loss            Samples (deviation)        Outside
========= ======================= ========================== =======
Schematic -0.025, -0.022, -0.027  -0.030 to -0.001 (0.0075)  12
Drawn     0.005, 0.025, 0.006     -0.008 to 0.042 (0.0134)   6
========= ======================= ========================== =======

The drawn run also gave an offset sigma of 2.08% FS. Larger M3 and M4 cut
each half's level dependence by about 35% but move the nominal loss,
which would need the series resistors recentred.
