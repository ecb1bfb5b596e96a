==============================================
Excess phase, attempt 3: committed second core
==============================================

*Change.* The committed core, with the capacitor mirror at 100 um2,
series resistors on the integration capacitors and 0.1 pF on itl and itr
(design note 21).

*Run.* Loop bench at tt, ss_cold and ff_hot on the core of commit
e45cf1e.

*Result.* 15.5 deg at tt, 15.2 deg at ss_cold and 16.5 deg at ff_hot. At
tt the input mirror lags 4.6 deg, the integration stage 3.5 deg, the
tuning loop 3.7 deg, the output device 0.6 deg and the output mirror
3.1 deg. The input mirror and the capacitor mirror keep their area for
the offset (design note 45), so the row stays missed.
