linearity: unity-feedback steps of the whole tile
* ============================================================================
* linearity.sp                      unity-feedback step linearity
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 fs=1u

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cal  0 0
Vrst  rstd 0 PWL(0 {vdd} 5u {vdd} 5.01u 0)
Rrst  rstd rst 1k
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile in unity feedback
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vfp inn outp 0
Vfn inp outn 0

* ----------------------------------------------------------------------------
* Steps of 25, 50, 37.5 and 75% of full scale
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 0 15u 0 15.01u {0.125*fs} 35u {0.125*fs} 35.01u {0.25*fs} 55u {0.25*fs} 55.01u {0.1875*fs} 75u {0.1875*fs} 75.01u {0.375*fs})
Rxp inp 0 100meg
Ixn inn 0 PWL(0 0 15u 0 15.01u {-0.125*fs} 35u {-0.125*fs} 35.01u {-0.25*fs} 55u {-0.25*fs} 55.01u {-0.1875*fs} 75u {-0.1875*fs} 75.01u {-0.375*fs})
Rxn inn 0 100meg

.control
set num_threads=1
save i(Vfp) i(Vfn)
tran 10n 95u
let y = i(Vfp) - i(Vfn)
meas tran y_zero    avg y from=12u to=15u
meas tran y_quarter avg y from=32u to=35u
meas tran y_half    avg y from=52u to=55u
meas tran y_3eighth avg y from=72u to=75u
meas tran y_3quart  avg y from=92u to=95u
let error_pct   = 100*abs((y_half - y_zero) - 2*(y_quarter - y_zero))/1e-6
let error75_pct = 100*abs((y_3quart - y_zero) - 2*(y_3eighth - y_zero))/1e-6
echo "error_pct = $&error_pct"
echo "error75_pct = $&error75_pct"
.endc
.end
