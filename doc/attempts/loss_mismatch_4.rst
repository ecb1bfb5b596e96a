=========================================================
Loss mismatch, attempt 4: reset line moved, chain resized
=========================================================

*Change.* As attempt 3, with the reset level chain sizes of attempt 1, on
the drawn cells (design note 65).

*Run.* Ramp bench under ``signoff sim``, nominal at tt, ss_cold and
ff_hot, and 20 fixed-seed samples at tt.

*Result.* A nominal loss of -0.008, 0.014 and -0.013 at tt, ss_cold and
ff_hot. The samples spread from -0.036 to 0.023, with a standard
deviation of 0.0159 and 6 samples outside +-0.02. Every sample inside
+-0.015 needs a deviation near 0.005, which area on one group cannot give.
