=================================================
Excess phase, attempt 1: loop devices at L = 2 um
=================================================

*Change.* The first core lagged an ideal integrator by 29.8 deg at
100 kHz at tt, 30.6 deg at ss_cold and 30.7 deg at ff_hot (loop bench at
each corner, word 563, y = 0). The loop devices were set to L = 2 um and
the output mirror to 4/4 (design note 21).

*Run.* Loop bench at tt on a scratch copy of the core.

*Result.* 17.8 deg. The note gives no figure at the other corners.
