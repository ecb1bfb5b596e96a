ramp: open-loop ramps of the whole tile for tau, loss and offset
* ============================================================================
* ramp.sp                           open-loop ramp fit, loss and offset
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 ib=0.55u xramp=0.25u retune=1 xtrial=0.5u step=10n
.csparam xramp={xramp} word_first={word} retune={retune} vdd_value={vdd} step={step}

* ----------------------------------------------------------------------------
* Trial after the ramps
* ----------------------------------------------------------------------------
* The tile then runs one calibration trial at the same word, as the
* controller would, each half reset at 1.25 times its expected flag time.
.param tflag={2m/word}
.param trial_start=13u
.param release_pos={trial_start + 6u}
.param reset_pos={release_pos + 1.25*tflag}
.param release_neg={reset_pos + 6u}
.param reset_neg={release_neg + 1.25*tflag}
.csparam release_pos={release_pos} reset_pos={reset_pos}
.csparam release_neg={release_neg} reset_neg={reset_neg}

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cald 0 PWL(0 0 {trial_start} 0 {trial_start+10n} {vdd})
Rcal  cald cal 1k
Vrst  rstd 0 PWL(0 {vdd} 4u {vdd} 4.01u 0 7u 0 7.01u {vdd} 10u {vdd} 10.01u 0
+                {trial_start} 0 {trial_start+10n} {vdd} {release_pos} {vdd} {release_pos+10n} 0
+                {reset_pos} 0 {reset_pos+10n} {vdd} {release_neg} {vdd} {release_neg+10n} 0)
Rrst  rstd rst 1k
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile, loaded by the next tile's input
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vop   loadp outp 0
Von   loadn outn 0
xnextp vdd 0 loadp next_stage
xnextn vdd 0 loadn next_stage

* ----------------------------------------------------------------------------
* Class-A drive, steps raised during reset
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 {ib} 1u {ib} 1.01u {ib+xramp/2} 7.1u {ib+xramp/2} 7.11u {ib-xramp/2}
+             {trial_start+0.1u} {ib-xramp/2} {trial_start+0.11u} {ib+xtrial/2}
+             {reset_pos+0.1u} {ib+xtrial/2} {reset_pos+0.11u} {ib-xtrial/2})
Rxp inp 0 100meg
Ixn inn 0 PWL(0 {ib} 1u {ib} 1.01u {ib-xramp/2} 7.1u {ib-xramp/2} 7.11u {ib+xramp/2}
+             {trial_start+0.1u} {ib+xramp/2} {trial_start+0.11u} {ib-xtrial/2}
+             {reset_pos+0.1u} {ib-xtrial/2} {reset_pos+0.11u} {ib+xtrial/2})
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vop) i(Von) v(ovf_pos) v(ovf_neg)
save @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id]

* ----------------------------------------------------------------------------
* Word for 100 kHz
* ----------------------------------------------------------------------------
* The loss moves with the word, and the drawn tile calibrates 5 to 40% above
* word 563, so the fit runs at the word that the slope of a first positive
* ramp puts at 100 kHz. The fit then lands 3 to 4% below 100 kHz. The
* calibration bench sets retune=0 to hold its own words.
if retune > 0
  tran $&step 7u
  let y = i(Vop) - i(Von)
  meas tran y_start find y at=4.5e-6
  meas tran y_stop find y at=7e-6
  let word_new = floor(word_first * xramp * 2.5e-6 / (y_stop - y_start) / 1.5915e-6 + 0.5)
  set word_fit = "$&word_new"
  echo "ramp_word = $word_fit"
  alterparam word = $word_fit
  reset
end

* ----------------------------------------------------------------------------
* Ramps and trial at that word
* ----------------------------------------------------------------------------
* The ramps are read at the pins. In the trial the pin devices sink into the
* comparator, so y_cal reads them at its two mode switches.
tran $&step $&reset_neg
let y = i(Vop) - i(Von)
let y_cal = @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id]
let x_neg = -xramp
let ovf_pos = v(ovf_pos)
let ovf_neg = v(ovf_neg)
let t_release_pos = release_pos + 5n
let t_release_neg = release_neg + 5n
wrdata ramp.dat y y_cal ovf_pos ovf_neg
echo "t_pos_start 4.5e-6" > ramp.par
echo "t_pos_stop 7e-6" >> ramp.par
echo "t_neg_start 10.5e-6" >> ramp.par
echo "t_neg_stop 13e-6" >> ramp.par
echo "x_pos $&xramp" >> ramp.par
echo "x_neg $&x_neg" >> ramp.par
echo "t_release_pos $&t_release_pos" >> ramp.par
echo "t_reset_pos $&reset_pos" >> ramp.par
echo "t_release_neg $&t_release_neg" >> ramp.par
echo "t_reset_neg $&reset_neg" >> ramp.par
echo "vdd $&vdd_value" >> ramp.par
.endc
.end
