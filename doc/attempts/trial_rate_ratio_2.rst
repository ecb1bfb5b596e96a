=============================================
Trial rate ratio, attempt 2: cascodes of 25/1
=============================================

*Change.* The cascodes M2C to M9C went from 8/2 to 25/1 (design note 39).

*Run.* Trial bench on the committed core. The note names no commit.

*Result.* +0.9% at tt and -2.0% at ss_cold. The note gives no figure at
ff_hot.
