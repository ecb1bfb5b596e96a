=============================================
Overflow mismatch, attempt 8: current balance
=============================================

*Change.* The comparator was redrawn as two current-balance compare nodes
(design note 75). Each node is sunk by the output device of its sign and
sourced by the far output's sourcing sense copy and nine 1/16 threshold
units copied from the bias cell's threshold current. A five-transistor
amplifier holds the node at the threshold diode's voltage through a clamp,
and a copy of the clamp four times its size trips the flag when the clamp
current falls to one unit. In calibration mode the output pins' own
devices sink into the nodes; in use their sinking sense copies do.

*Run.* Overflow bench in ``.ci/run`` of commit 9de2973 at tt, 20 fixed-seed
samples, drawn core, mirrors and cmfb, comparator and bias cell as
schematics.

*Result.* Sigma 1.82% FS positive and 1.52% FS negative at the pins, and
1.08% and 0.97% FS in calibration mode, against 16.1% and 9.2% FS before
and 0.3% FS for the row. Every sample gave a single clean trip. The
remaining spread is the bias cell's threshold current, about 0.8% FS
(design note 23), and in use the sinking sense copies.
