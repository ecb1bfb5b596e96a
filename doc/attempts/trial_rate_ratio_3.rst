========================================
Trial rate ratio, attempt 3: second core
========================================

*Change.* In the first core the rate from 0.8 to 0.9 FS was 15.2% below
the rate from 0.2 to 0.3 FS at tt, 14.6% at ss_cold and 15.9% at ff_hot
(trial bench at each corner, word 563). It was replaced by the second
core of design notes 37 to 43, which holds the cascodes of attempt 2
(design note 20).

*Run.* Trial and ramp benches at each corner, word 563 (``signoff sim``
of the tile at commit e45cf1e).

*Result.* +3.8% at tt, +1.4% at ss_cold and +3.6% at ff_hot, so the rate
now rises toward full scale. The note gives no cause for the rise.
