=================================================
Noise, attempt 3: low-threshold DAC output copies
=================================================

*Change.* The DAC's share comes from the channel noise of its two output
copies alone, since the part common to itl and itr cancels in the
differential output. The copies went from pfet_01v8 1.6/16 (gm/Id 9.9 per
volt) to stacks of two pfet_01v8_lvt 0.42/16 with about 0.5 V of
overdrive, which lowers their noise current by a factor of 0.56 in a
single-device .noise run at 110 nA (design note 18).

*Run.* Noise bench at tt (``signoff sim signoff/cuetau.toml noise --corner
tt -j 2``).

*Result.* The table gives the DAC share and the total output noise.

=========== ====================== ===========
Temperature DAC share (nA)         Total (nA)
=========== ====================== ===========
27 C        0.45 (0.79 before)     2.40
85 C        0.44 (0.77 before)     2.37
=========== ====================== ===========

The tuning devices (1.54 nA) and the output path (1.50 nA) dominate what
remains.
