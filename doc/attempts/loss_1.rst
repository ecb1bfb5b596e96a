===================================================
Loss, attempt 1: clean ramp with the new comparator
===================================================

*Change.* The overflow comparator was redrawn (design notes 75 and 76).
Its compare nodes now stay within millivolts of the diode voltage, where
the old summing node swung with y and lifted the ramp's rate between 0.3
and 0.45 FS.

*Run.* Ramp bench under ``signoff sim`` at the three corners, each at its
word of 100 kHz, and at word 653 with the old and the new comparator on
the drawn cells and as schematics.

*Result.* 0.0210, 0.0207 and 0.0216 at tt, ss_cold and ff_hot
(``.ci/run`` of commit 9de2973), against 0.02, where the old comparator
gave -0.0058, -0.0093 and -0.0037. At word
653 the old comparator gave -0.0085 and the new one 0.0216 on the drawn
cells (-0.0076 and 0.0094 as schematics). The fit window starts 0.5 us
after the release, where the rate is still about 2% fast.
