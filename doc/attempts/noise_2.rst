========================================================
Noise, attempt 2: output mirrors nearer strong inversion
========================================================

*Change.* The output mirrors went from PMOS 12/4 and NMOS 4/4 to PMOS 8/8
and NMOS 2/8, closer to strong inversion (design note 10).

*Run.* Noise bench at tt, 27 C. The note names no command and gives no
figure at 85 C.

*Result.* 2.48 nA, of which the tuning devices M3 and M11 give 1.5 nA and
the output path 1.5 nA. A single-device run of nfet_01v8_lvt at 110 nA
gives a drain noise of 2.48e-13 A/rtHz against 1.88e-13 A/rtHz for 2qI,
so the plan's budget for the tuning devices is low by a factor of 1.3 in
rms.
