==================================================
Comparator clamp loop, attempt 4: 2 Mohm in series
==================================================

*Change.* The series resistor raised to about 2 Mohm (xhigh poly, 0.35 x
350 um) in a scratch copy of the comparator.

*Run.* Stability bench under ``signoff sim`` at tt.

*Result.* 67.6 deg at 0.26 uA, but 10.0 and 6.6 deg at 1.0 and 1.8 uA. A
fixed resistor cannot serve a clamp whose gm spans a factor of about 15.
