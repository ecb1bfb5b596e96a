===================================================
Loss mismatch, attempt 1: reset level chain resized
===================================================

*Change.* In the reset level chain, which holds the largest share of the
loss spread, MIA and MIB were set to 40/2 and MPA and MPB to 8/8, on the
schematic (design note 65).

*Run.* Ramp bench under ``signoff sim``, nominal at tt, ss_cold and
ff_hot, and 20 fixed-seed samples at tt.

*Result.* A nominal loss of -0.016, -0.004 and -0.018 at tt, ss_cold and
ff_hot. The samples spread from -0.024 to 0.015, with a standard
deviation of 0.0096 and 5 samples outside +-0.02. Every sample inside
+-0.015 needs a deviation near 0.005, which area on one group cannot give.
