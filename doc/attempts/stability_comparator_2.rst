====================================================
Comparator clamp loop, attempt 2: 250 kohm in series
====================================================

*Change.* A 250 kohm resistor in series with the 0.2 pF, and the low
current point moved to 0.75 FS, below the release (design note 80).

*Run.* Stability bench under ``signoff sim`` at the three corners.

*Result.* 68.5 and 73.6 deg at 1.0 and 1.8 uA at tt, at least 64 deg there
at every corner, but 31.5, 15.3 and 44.0 deg at 0.26 uA at tt, ss_cold and
ff_hot (``.ci/run`` of commit 9de2973). The zero sits at 1/gm of the clamp only over part of its current
range. This resistor is kept.
