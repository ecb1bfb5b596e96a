=============================================
Noise, attempt 4: pfet_01v8 DAC output copies
=============================================

*Change.* The low-threshold copies of attempt 3 were replaced by pfet_01v8
in the DAC mirror of design notes 27 to 29 (design note 30). The DAC's
share is then almost only the channel noise of XPL and XPR, mostly
thermal, and their gm/I is set by the overdrive that ss_cold allows. A
0.42/16 device uses 1.44 V at 1.62 V and 0 C, a longer one leaves no
headroom at full scale, and L = 20 fails the model's parameter check in
ngspice.

*Run.* Noise bench at tt (``signoff sim signoff/cuetau.toml noise --corner
tt -j 2``).

*Result.* The table gives the DAC share and the total output noise.

=========== ============== ===========
Temperature DAC share (nA) Total (nA)
=========== ============== ===========
27 C        0.545          2.49
85 C        0.577          2.54
=========== ============== ===========

The tuning devices (1.61 nA) and the output path (1.56 nA) dominate the
total at 27 C. The DAC share adds about 0.02 nA against attempt 3.
