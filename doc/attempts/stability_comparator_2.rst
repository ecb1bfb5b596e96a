====================================================
Comparator clamp loop, attempt 2: 250 kohm in series
====================================================

*Change.* A 250 kohm resistor in series with the 0.2 pF, and the low
current point moved to 0.75 FS, below the release (design note 80).

*Run.* Stability bench under ``signoff sim`` at the three corners.

*Result.* 72.7 and 71.3 deg at 1.0 and 1.8 uA at tt, at least 67 deg there
at every corner, but 33.2, 16.6 and 46.4 deg at 0.26 uA at tt, ss_cold and
ff_hot. The zero sits at 1/gm of the clamp only over part of its current
range. This resistor is kept.
