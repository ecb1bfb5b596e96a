==================================================
Comparator clamp loop, attempt 3: 1 Mohm in series
==================================================

*Change.* The series resistor raised to about 1 Mohm (xhigh poly, 0.35 x
175 um) in a scratch copy of the comparator.

*Run.* Stability bench under ``signoff sim`` at tt and ss_cold.

*Result.* 49.3 deg at 0.26 uA at tt and 23.9 deg at ss_cold, but 24.7 and
19.6 deg at 1.0 and 1.8 uA at tt, and 21.4 to 21.7 deg at ss_cold. The
resistor's pole with the amplifier output's capacitance falls near the
crossover at high current.
