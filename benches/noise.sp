noise: output noise of the whole tile in unity feedback
* ============================================================================
* noise.sp                          output noise, 1 kHz to 1 MHz
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param word=563

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cal  0 0
Vrst  rst  0 0
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile in unity feedback, differential output read as 1 V/uA
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Vfp inn outp 0
Vfn inp outn 0
Hp  sense_p 0 Vfp 1meg
Hn  sense   sense_p Vfn -1meg

* ----------------------------------------------------------------------------
* Input drivers
* ----------------------------------------------------------------------------
Ixp inp 0 0 AC 1
Rxp inp 0 100meg
Ixn inn 0 0
Rxn inn 0 100meg

.control
set num_threads=1
op
let common_mode_ua = 0.5e6*(i(Vfp) + i(Vfn))
let offset_na = 1e9*(i(Vfp) - i(Vfn))
echo "common_mode_ua = $&common_mode_ua"
echo "output_offset_na = $&offset_na"
noise v(sense) Ixp dec 20 1k 1meg 1
wrdata noise_spectrum.dat noise1.onoise_spectrum
setplot noise2
let output_na = 1e3*onoise_total
echo "output_na = $&output_na"
print all > noise_contributions.txt
echo "transresistance 1e6" > noise.par
.endc
.end
