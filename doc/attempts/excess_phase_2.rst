==============================================
Excess phase, attempt 2: fast capacitor mirror
==============================================

*Change.* As attempt 1, with the capacitor mirror M19 to M22 at 20/0.5,
weakly inverted regulators and no capacitors on itl and itr (design
note 21).

*Run.* Loop bench at tt on a scratch copy of the core.

*Result.* 7.3 to 8.6 deg, with regulator margins of 19 to 46 deg, the
common-mode loop lost at +-0.9 FS and about 8 nA more offset. The
capacitor mirror needs 100 um2 for its share of the offset (design note
37), and weakly inverted regulators lock the core at +0.9 FS (design note
40), so the attempt was not committed.
