trial: one open-loop calibration trial of the whole tile at a fixed word
* ============================================================================
* trial.sp                          +50% and -50% halves from reset
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=704 ib=0.55u xtrial=0.5u
.csparam vdd_value={vdd}

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vclk  clk  0 0
Vrst  rstd 0 PWL(0 {vdd} 2u {vdd} 2.01u 0 8u 0 8.01u {vdd} 10u {vdd} 10.01u 0)
Rrst  rstd rst 1k
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile, loaded by the next tile's input
* ----------------------------------------------------------------------------
xtile vdd 0 ibias clk rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vop   loadp outp 0
Von   loadn outn 0
xnextp vdd 0 loadp next_stage
xnextn vdd 0 loadn next_stage

* ----------------------------------------------------------------------------
* Steps raised at the start of each reset interval
* ----------------------------------------------------------------------------
Ixp inp 0 PWL(0 {ib} 0.1u {ib} 0.11u {ib+xtrial/2} 8u {ib+xtrial/2} 8.01u {ib-xtrial/2})
Rxp inp 0 100meg
Ixn inn 0 PWL(0 {ib} 0.1u {ib} 0.11u {ib-xtrial/2} 8u {ib-xtrial/2} 8.01u {ib+xtrial/2})
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vop) i(Von) v(ovf_pos) v(ovf_neg)
tran 2n 16u
let y = i(Vop) - i(Von)
let ovf_pos = v(ovf_pos)
let ovf_neg = v(ovf_neg)
wrdata trial.dat y ovf_pos ovf_neg
echo "t_release_pos 2.005e-6" > trial.par
echo "t_release_neg 10.005e-6" >> trial.par
echo "vdd $&vdd_value" >> trial.par
.endc
.end
