overflow: static overflow thresholds of the whole tile in unity feedback
* ============================================================================
* overflow.sp                       threshold ramps, both signs
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 sign=1 mode=0
.csparam vdd_value={vdd}
.csparam vdd_half={vdd/2}

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cald 0 {mode*vdd}
Rcal  cald cal 1k
Vrst  rst  0 0
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile in unity feedback, input as one floating source of x/2
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vfp inn outp 0
Vfn inp outn 0
Ix  inp inn dc 0 pwl(0 0 2u 0 10u {sign*0.4u} 65u {sign*0.52u} 80u {sign*0.25u})
Rxp inp 0 100meg
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Ramps of y from 0.80 to 1.04 FS at 4 FS/ms, one a sign and mode, each from
* the operating point at y = 0, in steps of at most 100 ns (0.04% FS). The flag is read against y itself, so the
* lag of y behind the drive does not enter. At the pins the ramps then turn
* back to 0.5 FS at 36 FS/ms for the release level. In calibration mode the
* pins carry the sense copies and the comparator the pin devices, so y is
* read from the two switches that steer the pin devices into it.
save i(Vfp) i(Vfn) v(ovf_pos) v(ovf_neg)
tran 100n 80u 0 100n
let y = i(Vfp) - i(Vfn)
let ovf_pos = v(ovf_pos)
wrdata overflow_up.dat y ovf_pos

alterparam sign=-1
reset
save i(Vfp) i(Vfn) v(ovf_pos) v(ovf_neg)
tran 100n 80u 0 100n
let y = i(Vfp) - i(Vfn)
let ovf_neg = v(ovf_neg)
wrdata overflow_down.dat y ovf_neg

alterparam sign=1
alterparam mode=1
reset
save @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id] v(ovf_pos) v(ovf_neg)
tran 100n 65u 0 100n
let y = @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id]
let ovf_pos = v(ovf_pos)
wrdata overflow_cal_up.dat y ovf_pos

alterparam sign=-1
reset
save @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id] v(ovf_pos) v(ovf_neg)
tran 100n 65u 0 100n
let y = @m.xtile.xovf.xspc.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xtile.xovf.xsnc.msky130_fd_pr__nfet_01v8_lvt[id]
let ovf_neg = v(ovf_neg)
wrdata overflow_cal_down.dat y ovf_neg
echo "vdd $&vdd_value" > overflow.par
.endc
.end
