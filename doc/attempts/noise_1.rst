==================================================
Noise, attempt 1: output mirrors of the first tile
==================================================

*Change.* The first tile, with its output mirrors at PMOS 12/4 and NMOS
4/4 (design note 10).

*Run.* Noise bench at tt, 27 C. The note names no command and gives no
figure at 85 C.

*Result.* 2.76 nA. The note gives no split of this figure by device group.
