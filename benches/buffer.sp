buffer: loop gain of the reset-level buffer driving both capacitors
* ============================================================================
* buffer.sp                         reset buffer closed-loop response
* ============================================================================
* The buffer's feedback is inside the core, so its loop gain is taken from the
* follower's closed-loop response, T = H/(1 - H), with reset held so that it
* drives both capacitors through the switches.
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563 ib=0.55u

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cal  0 0
Vrst  rstd 0 {vdd}
Rrst  rstd rst 1k
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile in reset, driven at rest and loaded by the next tile
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Ixp inp 0 {ib}
Rxp inp 0 100meg
Ixn inn 0 {ib}
Rxn inn 0 100meg
Vop loadp outp 0
Von loadn outn 0
xnextp vdd 0 loadp next_stage
xnextn vdd 0 loadn next_stage

* ----------------------------------------------------------------------------
* Drive at the buffer input
* ----------------------------------------------------------------------------
Iac 0 xtile.itx dc 0 ac 1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let v_in_dc = v(xtile.itx)
let v_out_dc = v(xtile.xcore.vrst)
echo "buffer_in_v $&v_in_dc" > buffer.par
echo "buffer_out_v $&v_out_dc" >> buffer.par
ac dec 20 100 1g
let v_in = v(xtile.itx)
let v_out = v(xtile.xcore.vrst)
wrdata buffer.dat v_in v_out
.endc
.end
