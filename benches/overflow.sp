overflow: static overflow thresholds of the whole tile in unity feedback
* ============================================================================
* overflow.sp                       threshold sweeps, both signs
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563
.csparam vdd_value={vdd}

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
dc Ix 0.435u 0.465u 0.5n
let y = i(Vfp) - i(Vfn)
let ovf_pos = v(ovf_pos)
wrdata overflow_up.dat y ovf_pos
dc Ix -0.435u -0.465u -0.5n
let y = i(Vfp) - i(Vfn)
let ovf_neg = v(ovf_neg)
wrdata overflow_down.dat y ovf_neg
echo "vdd $&vdd_value" > overflow.par
.endc
.end
