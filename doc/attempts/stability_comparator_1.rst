==================================================
Comparator clamp loop, attempt 1: Miller capacitor
==================================================

*Change.* A 0.2 pF MIM capacitor from the amplifier's output to the compare
node, with a one-unit amplifier tail (design note 75). Without it the loop
oscillated near 700 kHz.

*Run.* Stability bench under ``signoff sim`` at tt, two-node return ratio
at the compare node and the amplifier output.

*Result.* 46.5 deg at 1.0 uA of clamp current and 49.8 deg at 1.86 uA, with
crossovers of 3.2 and 4.1 MHz. The point at 0.85 FS fell between the
release and the trip, where the comparator has two stable states, and the
operating point settled in the tripped one, so it gave no margin. The
Miller zero lies in the right half plane.
