overflow: static overflow thresholds of the whole tile in unity feedback
* ============================================================================
* overflow.sp                       threshold search, both signs
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563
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
Ix  inp inn dc 0
Rxp inp 0 100meg
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn) v(ovf_pos) v(ovf_neg)

* Coarse sweeps of 40 nA in y from 0.50 to 1.06 FS bracket each flag, so a
* sample far from nominal still gives a figure. Fine sweeps of 2 nA in y then
* cover the bracket. A flag that never rises leaves its bracket undefined and
* the run fails.
dc Ix 0.25u 0.53u 20n
meas dc x_pos when v(ovf_pos)=$&vdd_half rise=1
let x_low = x_pos - 20n
let x_high = x_pos + 20n
dc Ix $&x_low $&x_high 1n
let y = i(Vfp) - i(Vfn)
let ovf_pos = v(ovf_pos)
wrdata overflow_up.dat y ovf_pos

dc Ix -0.25u -0.53u -20n
meas dc x_neg when v(ovf_neg)=$&vdd_half rise=1
let x_low = x_neg + 20n
let x_high = x_neg - 20n
dc Ix $&x_low $&x_high -1n
let y = i(Vfp) - i(Vfn)
let ovf_neg = v(ovf_neg)
wrdata overflow_down.dat y ovf_neg
echo "vdd $&vdd_value" > overflow.par
.endc
.end
