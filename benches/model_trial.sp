model_trial: calibration controller driving the transistor tile through one trial
* ============================================================================
* model_trial.sp                    controller in d_cosim, first trial
* ============================================================================
.include ../spice/integrator_tile.spice
.include stimulus.spice

.param ib=0.55u xtrial=0.5u
.csparam vdd_value={vdd}

* ----------------------------------------------------------------------------
* Supplies, bias and clock
* ----------------------------------------------------------------------------
* The controller holds the tile in reset for 10 us, as after power-up. The
* operating point at time zero need not be the tile's working state, and the
* reset buffer needs about 4 us to bring the capacitors back from the lowest
* one. The start comes inside the wrapper's 16-cycle hold-off, so it is
* served when the hold-off ends.
*
* The controller's clock is made in the digital domain, because an analog
* clock with 0.5 ns edges made this run four times as long.
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vctl  ctl  0 1
Aclk  ctl  d_clk clock
.model clock d_osc(cntl_array=[0 2] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=0
+                  rise_delay=100p fall_delay=100p)
Vrstn rst_n 0 PWL(0 0 10u 0 10.0005u {vdd})
Vstrt start 0 PWL(0 0 10.1u 0 10.1005u {vdd} 10.3u {vdd} 10.3005u 0)
Vrun  run   0 0

* ----------------------------------------------------------------------------
* Controller in Icarus, bridged to 1.8 V levels with 1 ns edges
* ----------------------------------------------------------------------------
* The output delay is 20 ps because the reset values from time zero would
* otherwise land before the first analog step.
.model controller d_cosim simulation="ivlng" sim_args=["controller_cosim.vvp"] delay=20p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n
Ain  [rst_n start run ovf_pos ovf_neg] [d_rst_n d_start d_run d_pos d_neg] to_logic
Actl [d_rst_n d_start d_run d_pos d_neg d_clk]
+    [d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_reset d_step_pos d_step_neg d_busy d_done d_error]
+    controller
Aout [d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0 d_reset d_step_pos d_step_neg d_busy]
+    [w9 w8 w7 w6 w5 w4 w3 w2 w1 w0 tile_reset step_pos step_neg busy]
+    to_level
R9 w9 d9 1k
R8 w8 d8 1k
R7 w7 d7 1k
R6 w6 d6 1k
R5 w5 d5 1k
R4 w4 d4 1k
R3 w3 d3 1k
R2 w2 d2 1k
R1 w1 d1 1k
R0 w0 d0 1k
Rrst tile_reset rst 1k
Rcal busy cal 1k

* ----------------------------------------------------------------------------
* Tile, its drivers following the step requests, loaded by the next tile
* ----------------------------------------------------------------------------
xtile vdd 0 ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 inp inn outp outn ovf_pos ovf_neg integrator_tile
Bxp inp 0 I = {ib} + {xtrial/2}*(v(step_pos) - v(step_neg))/{vdd}
Rxp inp 0 100meg
Bxn inn 0 I = {ib} - {xtrial/2}*(v(step_pos) - v(step_neg))/{vdd}
Rxn inn 0 100meg
Vop   loadp outp 0
Von   loadn outn 0
xnextp vdd 0 loadp next_stage
xnextn vdd 0 loadn next_stage

.control
set num_threads=1
save i(Vop) i(Von) v(ovf_pos) v(ovf_neg) v(tile_reset) v(w9) v(w8) v(w7) v(w6) v(w5) v(w4) v(w3) v(w2) v(w1) v(w0)
* Steps of at most 2 ns keep ngspice from going back past an event that
* Icarus has already taken, which it reports as a time reversal.
tran 5n 33u 0 2n
let half_vdd = vdd_value/2
meas tran release_pos when v(tile_reset)=half_vdd fall=1 td=10u
meas tran rise_pos    when v(ovf_pos)=half_vdd rise=1 td=10u
meas tran release_neg when v(tile_reset)=half_vdd fall=2 td=10u
meas tran rise_neg    when v(ovf_neg)=half_vdd rise=1 td=10u
let word_levels = (512*v(w9) + 256*v(w8) + 128*v(w7) + 64*v(w6) + 32*v(w5) + 16*v(w4) + 8*v(w3) + 4*v(w2) + 2*v(w1) + v(w0))/vdd_value
meas tran word_trial find word_levels at=11u
meas tran common_mode find i(Vop) at=$&release_pos
meas tran common_mode_n find i(Von) at=$&release_pos
let time_pos = rise_pos - release_pos
let time_neg = rise_neg - release_neg
let common_mode_avg = (common_mode + common_mode_n)/2
echo "time_pos $&time_pos" > model_trial.par
echo "time_neg $&time_neg" >> model_trial.par
echo "word $&word_trial" >> model_trial.par
echo "common_mode $&common_mode_avg" >> model_trial.par
.endc
.end
