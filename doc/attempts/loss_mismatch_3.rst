==========================================
Loss mismatch, attempt 3: reset line moved
==========================================

*Change.* The reset line of the drawn core ran beside the capr trunk and
beside iln and irn. It now runs between vdd and nb in the trunks and
between d4r and nb in the second row, and a vss line shields the capr
trunk (design notes 65 and 66).

*Run.* Ramp bench under ``signoff sim``, nominal at tt, ss_cold and
ff_hot, and 20 fixed-seed samples at tt.

*Result.* A nominal loss of -0.009, 0.013 and -0.014 at tt, ss_cold and
ff_hot. The samples spread from -0.024 to 0.022, with a standard
deviation of 0.0143 and 4 samples outside +-0.02. The attempt was kept,
because it removes a real asymmetry and leaves the other rows as they
were (offset sigma 1.76% FS, least margins 52.1 and 81.5 deg at tt, noise
2.49 and 2.55 nA, power 37.4 uW). The loss still follows the common mode
at the reset release, which the reset level chain sets open loop.
