linearity: unity-feedback step responses of the whole tile
* ============================================================================
* linearity.sp                      unity-feedback step linearity
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 fs=1u xstep=0 tstep=15u tstop=31u rsource=100meg
.csparam tstep={tstep} tstop={tstop} tsave={tstep-1u} fs={fs}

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
* Input step through the source resistance and 10 ns edges
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 0 {tstep} 0 {tstep+10n} {xstep*fs/2})
Rxp inp 0 {rsource}
Ixn inn 0 PWL(0 0 {tstep} 0 {tstep+10n} {-xstep*fs/2})
Rxn inn 0 {rsource}

* ----------------------------------------------------------------------------
* Runs from one start
* ----------------------------------------------------------------------------
* The run without a step is subtracted from each step run, so what is left
* of the start's own settling cancels.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn)
set names = ( zero quarter half three_eighths three_quarters )
set run = 0
foreach height 0 0.25 0.5 0.375 0.75
  let next = $run + 1
  set run = "$&next"
  set name = $names[$run]
  alterparam xstep = $height
  reset
  tran 10n $&tstop $&tsave
  let y = i(Vfp) - i(Vfn)
  wrdata linearity_{$name}.dat y
  destroy $curplot
end
echo "t_step $&tstep" > linearity.par
echo "full_scale $&fs" >> linearity.par
.endc
.end
