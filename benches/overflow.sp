overflow: static overflow thresholds of the whole tile in unity feedback
* ============================================================================
* overflow.sp                       threshold ramps, both signs
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 sign=1
.csparam vdd_value={vdd}
.csparam vdd_half={vdd/2}

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vclk  clk  0 0
Vrst  rst  0 0
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile in unity feedback, input as one floating source of x/2
* ----------------------------------------------------------------------------
xtile vdd 0 ibias clk rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vfp inn outp 0
Vfn inp outn 0
Ix  inp inn dc 0 pwl(0 0 2u 0 12u {sign*0.25u} 187u {sign*0.6u})
Rxp inp 0 100meg
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn) v(ovf_pos) v(ovf_neg)

* Slow ramps of y from 0.50 to 1.20 FS at 4 FS/ms, one a sign, each from
* the operating point at y = 0. The flag is read against y itself, so the
* lag of y behind the drive does not enter. DC sweeps of the tile in unity
* feedback stopped on false points near full scale under the sign-off run's
* compatibility mode and took up to 15 minutes a corner.
tran 50n 187u 0 50n
let y = i(Vfp) - i(Vfn)
let ovf_pos = v(ovf_pos)
wrdata overflow_up.dat y ovf_pos

alterparam sign=-1
reset
tran 50n 187u 0 50n
let y = i(Vfp) - i(Vfn)
let ovf_neg = v(ovf_neg)
wrdata overflow_down.dat y ovf_neg
echo "vdd $&vdd_value" > overflow.par
.endc
.end
