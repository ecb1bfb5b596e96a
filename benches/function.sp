function: unity-feedback step of the whole tile
* ============================================================================
* function.sp                       unity-feedback step, time constant
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 xstep=0.5u tstep=15u tstop=45u
.csparam xstep={xstep} tstep={tstep} tstop={tstop}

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
* Input step through 100 Mohm and 10 ns edges
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 0 {tstep} 0 {tstep+10n} {xstep/2})
Rxp inp 0 100meg
Ixn inn 0 PWL(0 0 {tstep} 0 {tstep+10n} {-xstep/2})
Rxn inn 0 100meg

* ----------------------------------------------------------------------------
* I_TUNE reading
* ----------------------------------------------------------------------------
xtune vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itune tune_reference
Vtune itune 0 0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn) i(Vtune) v(xtile.xcore.capl)
tran 5n $&tstop
let y = i(Vfp) - i(Vfn)
let settle_from = tstep - 3u
let end_from = tstop - 3u
meas tran outp_before avg i(Vfp) from=$&settle_from to=$&tstep
meas tran outp_after  avg i(Vfp) from=$&end_from to=$&tstop
meas tran cap_before  avg v(xtile.xcore.capl) from=$&settle_from to=$&tstep
meas tran cap_after   avg v(xtile.xcore.capl) from=$&end_from to=$&tstop
meas tran i_tune      avg i(Vtune) from=$&settle_from to=$&tstep
let nphit = -(cap_after - cap_before)/ln(outp_after/outp_before)
let nphit_mv = 1000*nphit
let capacitance = 5e-12
wrdata function.dat y
echo "t_step $&tstep" > function.par
echo "x_step $&xstep" >> function.par
echo "nphit $&nphit" >> function.par
echo "c $&capacitance" >> function.par
echo "i_tune $&i_tune" >> function.par
echo "nphit_mv = $&nphit_mv"
.endc
.end
