startup: power-up with reset held, then release, whole tile
* ============================================================================
* startup.sp                        supply ramp, reset release, settling
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 ib=0.55u trelease=25u
.csparam trelease={trelease}

* ----------------------------------------------------------------------------
* Supply and bias ramp from 0 V, reset held until release
* ----------------------------------------------------------------------------
Vdd   vdd  0 PWL(0 0 10u {vdd})
Ibias vdd  ibias PWL(0 0 10u 1u)
Rbias vdd  ibias 1g
Vcal  cal  0 0
Vrst  rstd 0 PWL(0 0 10u {vdd} {trelease} {vdd} {trelease+10n} 0)
Rrst  rstd rst 1k
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile in unity feedback at zero input
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vfp inn outp 0
Vfn inp outn 0
Rxp inp 0 100meg
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn)
tran 10n 70u uic
let y = i(Vfp) - i(Vfn)
let common_mode = (i(Vfp) + i(Vfn))/2
wrdata startup.dat y common_mode
echo "t_release $&trelease" > startup.par
echo "y_target 0" >> startup.par
echo "band 1e-8" >> startup.par
echo "cm_low 0.4e-6" >> startup.par
echo "cm_high 0.7e-6" >> startup.par
echo "cm_band 1e-8" >> startup.par
.endc
.end
