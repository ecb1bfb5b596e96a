dac_settling: tuning current after word steps, bias and DAC at the core's input voltages
* ============================================================================
* dac_settling.sp                   DAC output settling after word steps
* ============================================================================
.include ../spice/bias.spice
.include ../spice/tuning_dac.spice
.include stimulus.spice

.param t1=10u t2=25u t3=40u tstop=55u
.csparam t1={t1} t2={t2} t3={t3} tstop={tstop}

* ----------------------------------------------------------------------------
* Supply, bias and the word steps 511, 512, 768, 640
* ----------------------------------------------------------------------------
* 511 to 512 switches every bit. 512 to 768 and 768 to 640 are the largest
* steps of a search inside the calibration range, up and down.
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_steps w0=511 w1=512 w2=768 w3=640
+ t1={t1} t2={t2} t3={t3} high={vdd}

* ----------------------------------------------------------------------------
* Bias cell with its other outputs in core-like diodes
* ----------------------------------------------------------------------------
xbias vdd 0 ibias ib ir ith iref bias
XLB   ib  ib  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLR   ir  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLT   ith ith vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* DAC with its outputs at both ends of the tuning-input range
* ----------------------------------------------------------------------------
* itl sits near 1.0 V on a low-threshold diode over a regular one, itr near
* 0.35 V on a wide low-threshold diode, and itx on a diode near 0.6 V. Each
* tuning load carries the core's 0.25 pF input capacitor and the wire.
xdac  vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itl itr itx tuning_dac
Vml   itl  loadl 0
Vmr   itr  loadr 0
XCL   loadl 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1
XCR   loadr 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1
Cwl   loadl 0 20f
Cwr   loadr 0 20f
Cwx   itx   0 20f
XDL1  loadl loadl midl 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDL2  midl  midl  0    0 sky130_fd_pr__nfet_01v8     w=1  l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR   loadr loadr 0    0 sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XDX   itx   itx   0    0 sky130_fd_pr__nfet_01v8     w=1  l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vml) i(Vmr) loadl loadr
tran 5n $&tstop
let itl = i(Vml)
let itr = i(Vmr)
let v_itl = v(loadl)[0]
let v_itr = v(loadr)[0]
echo "v_itl = $&v_itl"
echo "v_itr = $&v_itr"
wrdata dac_settling.dat itl itr
echo "t_first $&t1" > dac_settling.par
echo "t_second $&t2" >> dac_settling.par
echo "t_third $&t3" >> dac_settling.par
echo "t_stop $&tstop" >> dac_settling.par
echo "reset 2e-6" >> dac_settling.par
echo "half 2.865e-6" >> dac_settling.par
.endc
.end
