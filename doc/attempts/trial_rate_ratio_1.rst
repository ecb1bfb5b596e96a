===============================================
Trial rate ratio, attempt 1: self-cascode on M3
===============================================

*Change.* With the cascodes M2C to M9C shrunk to 8/2, the open-loop rate
from 0.8 to 0.9 FS was 18.6% below the rate from 0.2 to 0.3 FS at tt
(trial bench on a scratch copy of the core). A self-cascode on M3 was
tried first against drain-induced barrier lowering (design note 39).

*Run.* The note names no separate run for the self-cascode.

*Result.* The rate ratio stayed at -18.6%, and the self-cascode was
dropped. At 0.9 FS the low half's M9 carries about 0.7 uA, and a cascode
of W/L 4 then needs so much gate-source voltage that the drain of M9
falls below its weak-inversion saturation.
