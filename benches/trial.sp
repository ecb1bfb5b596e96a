trial: one open-loop calibration trial of the whole tile at a fixed word
* ============================================================================
* trial.sp                          +50% and -50% halves, each from reset
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 ib=0.55u xtrial=0.5u

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Each half is reset at 1.25 times its expected flag time, 2 ms/word, about
* 3.3 us at the calibrated word at tt. The reset that follows the positive
* half is held for 6 us because the tuning inputs and the output common
* mode need about 5 us to come back from the full-scale state.
.param tflag={2m/word}
.param release_pos=4u
.param reset_pos={release_pos + 1.25*tflag}
.param release_neg={reset_pos + 6u}
.param reset_neg={release_neg + 1.25*tflag}
.csparam vdd_value={vdd} xtrial={xtrial}
.csparam release_pos={release_pos} reset_pos={reset_pos}
.csparam release_neg={release_neg} reset_neg={reset_neg}

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cald 0 {vdd}
Rcal  cald cal 1k
Vrst  rstd 0 PWL(0 {vdd} {release_pos} {vdd} {release_pos+10n} 0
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
* Steps raised 0.1 us into each reset interval
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 {ib} 0.1u {ib} 0.11u {ib+xtrial/2}
+             {reset_pos+0.1u} {ib+xtrial/2} {reset_pos+0.11u} {ib-xtrial/2})
Rxp inp 0 100meg
Ixn inn 0 PWL(0 {ib} 0.1u {ib} 0.11u {ib-xtrial/2}
+             {reset_pos+0.1u} {ib-xtrial/2} {reset_pos+0.11u} {ib+xtrial/2})
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* In calibration mode the pin devices sink into the comparator through two
* switches, and y is read there. The pins then carry the sense copies, which
* the trip's step on the compare node reaches through their coupling in the
* output mirror.
save @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id]
save i(Vop) i(Von) v(ovf_pos) v(ovf_neg)
tran 2n $&reset_neg
let i_pos = @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id]
let i_neg = @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id]
let y = i_pos - i_neg
let common_mode = (i_pos + i_neg)/2
let y_pins = i(Vop) - i(Von)
let ovf_pos = v(ovf_pos)
let ovf_neg = v(ovf_neg)
let t_release_pos = release_pos + 5n
let t_release_neg = release_neg + 5n
wrdata trial.dat y common_mode ovf_pos ovf_neg y_pins
echo "t_release_pos $&t_release_pos" > trial.par
echo "t_release_neg $&t_release_neg" >> trial.par
echo "t_reset_pos $&reset_pos" >> trial.par
echo "t_reset_neg $&reset_neg" >> trial.par
echo "x_trial $&xtrial" >> trial.par
echo "vdd $&vdd_value" >> trial.par
echo "cm_low 0.4e-6" >> trial.par
echo "cm_high 0.7e-6" >> trial.par
.endc
.end
