dac_law: tuning current at each single-bit word, bias and DAC as in the tile
* ============================================================================
* dac_law.sp                        tuning current against the word
* ============================================================================
.include ../spice/bias.spice
.include ../spice/tuning_dac.spice
.include stimulus.spice

.param word=0

* ----------------------------------------------------------------------------
* Supply, bias, word and the tuning output at a core input level
* ----------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}
xtune vdd 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itune tune_reference
Vtune itune 0 0.6

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Zero word and each bit alone
* ----------------------------------------------------------------------------
* The bits add within 0.3% of the current at 459, 511, 811 and 1023, and
* within 2% of it at 31 (tt), so the model builds every word from these
* eleven points.
echo "" > dac_law.par
foreach code 0 1 2 4 8 16 32 64 128 256 512
  alterparam word = $code
  reset
  op
  let current = i(Vtune)
  echo "word_$code $&current" >> dac_law.par
end
.endc
.end
