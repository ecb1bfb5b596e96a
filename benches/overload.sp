overload: twice full-scale input in unity feedback, then recovery
* ============================================================================
* overload.sp                       +-2 FS for 5 us, return to zero
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 xload=2u tload=5u twindow=20u
.param start_pos=8u
.param end_pos={start_pos + tload + 10n}
.param start_neg={end_pos + twindow}
.param end_neg={start_neg + tload + 10n}
.param tstop={end_neg + twindow}
.csparam start_pos={start_pos} end_pos={end_pos} start_neg={start_neg} end_neg={end_neg} tstop={tstop}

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
* Overload of each sign through 100 Mohm and 10 ns edges
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 0 {start_pos} 0 {start_pos+10n} {xload/2} {end_pos-10n} {xload/2} {end_pos} 0
+             {start_neg} 0 {start_neg+10n} {-xload/2} {end_neg-10n} {-xload/2} {end_neg} 0)
Rxp inp 0 100meg
Ixn inn 0 PWL(0 0 {start_pos} 0 {start_pos+10n} {-xload/2} {end_pos-10n} {-xload/2} {end_pos} 0
+             {start_neg} 0 {start_neg+10n} {xload/2} {end_neg-10n} {xload/2} {end_neg} 0)
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn)
tran 5n $&tstop
let y = i(Vfp) - i(Vfn)
let common_mode = (i(Vfp) + i(Vfn))/2
wrdata overload.dat y common_mode
echo "t_start_pos $&start_pos" > overload.par
echo "t_end_pos $&end_pos" >> overload.par
echo "t_start_neg $&start_neg" >> overload.par
echo "t_end_neg $&end_neg" >> overload.par
echo "t_stop $&tstop" >> overload.par
echo "band 1e-8" >> overload.par
echo "cm_low 0.4e-6" >> overload.par
echo "cm_high 0.7e-6" >> overload.par
.endc
.end
