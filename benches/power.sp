power: idle supply power of the whole tile
* ============================================================================
* power.sp                          idle supply power with the clock on
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 ib=0.55u
.csparam vdd_value={vdd}

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cal  0 0
Vrst  rstd 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)
Rrst  rstd rst 1k
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile, driven at rest and loaded by the next tile
* ----------------------------------------------------------------------------
* The drivers sink the class-A bias from the tile's own supply, as the
* previous tile's outputs would. The next tile runs from its own supply.
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Ixp inp 0 {ib}
Rxp inp 0 100meg
Ixn inn 0 {ib}
Rxn inn 0 100meg
Vnext vnext 0 {vdd}
xnextp vnext 0 outp next_stage
xnextn vnext 0 outn next_stage

.control
set num_threads=1
save i(Vdd)
tran 1n 6u
meas tran supply_current avg i(Vdd) from=4u to=6u
let total_uw = -1e6*supply_current*vdd_value
echo "total_uw = $&total_uw"
.endc
.end
