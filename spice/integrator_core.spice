* ============================================================================
* integrator_core.spice             log-domain integrator core with replica
* ============================================================================
* Translinear loops M1-M2-M3-M4 and M6-M5-M3-M4 (left), M7-M8-M11-M12 and
* M10-M9-M11-M12 (right), every loop device at L = 2 um. Pairs M1/M2, M3/M4
* (and their twins) share sources, so body effect cancels around each loop.
* The gates, the capacitor mirror and the cascodes add about 1.8 pF to each
* 5 pF capacitor (function bench with the capacitors halved). The sizes give
* k = S2 S4/(S1 S3) = 0.81, about 0.71 at work, which puts the tile's tau at
* 0.97 n*phit*C/I_TUNE with C = 5 pF (function bench at tt).

.subckt integrator_core vdd vss ib rst ilp iln irp irn itl itr itx yl yr

* ----------------------------------------------------------------------------
* Integration capacitors, 4 x 1.25 pF a side, with series resistors
* ----------------------------------------------------------------------------
* The 24 kohm in series with each capacitor puts a zero at 1.3 MHz. In the
* log domain it advances the output by about R*C in a slow ramp and by
* R*C^2/(C + 1.8 pF), about 0.09 us, in small signal, which cancels most of
* the capacitor mirror's lag after a reset release. R*C does not scale with
* the calibrated tau, so a larger R widens the trial's spread over the
* corners and pulls the loss negative at the calibrated word (45 kohm gave
* -0.031 there at ss_cold). The reset switches act on capl, not on the
* plates.
XCL1 platel vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCL2 platel vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCL3 platel vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCL4 platel vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCR1 plater vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCR2 plater vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCR3 plater vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XCR4 plater vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 mult=1
XRL  capl platel vss sky130_fd_pr__res_high_po_0p35 l=24                $ 24 kohm
XRR  capr plater vss sky130_fd_pr__res_high_po_0p35 l=24                $ twin

* ----------------------------------------------------------------------------
* Regulator compensation
* ----------------------------------------------------------------------------
* Each regulator's gate node is the dominant pole of its local loop. The tuning
* inputs carry 0.03 pF only, because their lag reaches the output directly
* and the drawn core adds about 80 fF of wiring to each. With 0.1 pF the
* drawn tile's loss at ss_cold was 0.045, and with none the itl loop kept
* 43.9 deg at tt.
XCC1 ilp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1                $ 0.25 pF
XCC2 iln vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1
XCC3 irp vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1
XCC4 irn vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1
XCC5 itl vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 mult=1              $ 0.03 pF
XCC6 itr vss sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8 mult=1
XCC7 d4r vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 mult=1                $ replica regulator, 0.25 pF

* ----------------------------------------------------------------------------
* Left half
* ----------------------------------------------------------------------------
XM1  ilp  vg   s12   vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29   as=29   pd=200.6 ps=200.6 $ S1 = 50, 200 um2 for offset
XM2  d2   capl s12   vss sky130_fd_pr__nfet_01v8_lvt w=50  l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ S2 = 25, weak inversion to 0.7 uA
XM2C capl nb   d2    vss sky130_fd_pr__nfet_01v8_lvt w=25  l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ cascode, keeps M2 saturated at 0.7 uA
XM3  itl  capl s34   vss sky130_fd_pr__nfet_01v8_lvt w=31  l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ S3 = 15.5 sets k = 0.81
XM4  yl   vg   s34   vss sky130_fd_pr__nfet_01v8_lvt w=50  l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ S4 = 25, output 0.05 to 1.05 uA
XM5  c5   capl s56   vss sky130_fd_pr__nfet_01v8_lvt w=50  l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ twin of M2
XM5C d5   nb   c5    vss sky130_fd_pr__nfet_01v8_lvt w=25  l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ twin of M2C, equal drain voltages
XM6  iln  vg   s56   vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29   as=29   pd=200.6 ps=200.6 $ twin of M1
XM13 s12  ilp  vss   vss sky130_fd_pr__nfet_01v8     w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ regulator, narrow for VGS above s12
XM14 s34  itl  vss   vss sky130_fd_pr__nfet_01v8     w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ regulator
XM15 s56  iln  vss   vss sky130_fd_pr__nfet_01v8     w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ regulator
XM19 capl d5   vdd   vdd sky130_fd_pr__pfet_01v8     w=40  l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 100 um2 for offset, weak inversion
XM20 d5   d5   vdd   vdd sky130_fd_pr__pfet_01v8     w=40  l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ diode of the capacitor mirror
XM23 capl rst  vrst  vss sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset switch, about 300 ohm on

* ----------------------------------------------------------------------------
* Right half
* ----------------------------------------------------------------------------
XM7  irp  vg   s78   vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29   as=29   pd=200.6 ps=200.6 $ twin of M1
XM8  d8   capr s78   vss sky130_fd_pr__nfet_01v8_lvt w=50  l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ twin of M2
XM8C capr nb   d8    vss sky130_fd_pr__nfet_01v8_lvt w=25  l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ twin of M2C
XM11 itr  capr s1112 vss sky130_fd_pr__nfet_01v8_lvt w=31  l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58 $ twin of M3
XM12 yr   vg   s1112 vss sky130_fd_pr__nfet_01v8_lvt w=50  l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ twin of M4
XM9  c9   capr s910  vss sky130_fd_pr__nfet_01v8_lvt w=50  l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6 $ twin of M5
XM9C d9   nb   c9    vss sky130_fd_pr__nfet_01v8_lvt w=25  l=1 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ twin of M5C
XM10 irn  vg   s910  vss sky130_fd_pr__nfet_01v8_lvt w=100 l=2 ad=29   as=29   pd=200.6 ps=200.6 $ twin of M6
XM16 s78  irp  vss   vss sky130_fd_pr__nfet_01v8     w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ regulator
XM18 s1112 itr vss   vss sky130_fd_pr__nfet_01v8     w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ regulator
XM17 s910 irn  vss   vss sky130_fd_pr__nfet_01v8     w=1   l=4 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ regulator
XM21 capr d9   vdd   vdd sky130_fd_pr__pfet_01v8     w=40  l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twin of M19
XM22 d9   d9   vdd   vdd sky130_fd_pr__pfet_01v8     w=40  l=2.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ twin of M20
XM24 capr rst  vrst  vss sky130_fd_pr__nfet_01v8     w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset switch

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* With the capacitor low, M3 is off, the DAC pulls itl to the rail and M14
* holds s34 low, so M4, the output common mode and the feedback lock the core
* there. Each follower conducts only once itl rises a threshold above the
* capacitor, and lifts the capacitor until M3 takes I_TUNE again.
XMS1 vdd  itl  capl vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ long L, below 10 pA in operation
XMS2 vdd  itr  capr vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42        $ twin

* ----------------------------------------------------------------------------
* Bias copies of I_B
* ----------------------------------------------------------------------------
XMB0 ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ diode, pin stays above 0.4 V at ss
XMB1 vg   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ I_B into the gate level
XMB2 d4r  ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ I_B into the replica output

* ----------------------------------------------------------------------------
* Loop gate level
* ----------------------------------------------------------------------------
* A regular-threshold diode at I_B tracks the low-threshold gate voltage that
* puts the loop sources near 0.24 V at every corner, so the regulators keep
* their saturation margin and M1 to M12 keep theirs.
XMG  vg   vg   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58           $ W/L 1 sets sources near 0.24 V

* ----------------------------------------------------------------------------
* Replica half for the reset level
* ----------------------------------------------------------------------------
* The diode node itx sits at the capacitor voltage for which M4 carries I_B
* at the present I_TUNE, so the output leaves reset at y = 0 for every word.
XMR3 itx  itx  s34r vss sky130_fd_pr__nfet_01v8_lvt w=31 l=2 ad=8.99 as=8.99 pd=62.58 ps=62.58   $ replica of M3, diode
XMR4 d4r  vg   s34r vss sky130_fd_pr__nfet_01v8_lvt w=50 l=2 ad=14.5 as=14.5 pd=100.6 ps=100.6   $ replica of M4 at I_B
XMR14 s34r d4r vss  vss sky130_fd_pr__nfet_01v8     w=1  l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ replica of M14

* ----------------------------------------------------------------------------
* Reset level buffer
* ----------------------------------------------------------------------------
* The replica diode alone passes only I_TUNE, which precharges the 10 pF of
* the two capacitors from 0 V in about 45 us and left the cores dead after a
* short power-up reset. The buffer slews them at 4 I_B/10 pF instead, which
* also brings the reset level back within a trial's reset after a half that
* overshot full scale.
XMB3 nb   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ I_B for the buffer tail
XMTD nb   nb   vss  vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58          $ tail bias diode, W/L 1/8 lifts nb for the cascodes
XMT  tail nb   vss  vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ tail, 4 I_B
XMIA bx   itx  tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ input pair, low threshold for 0.6 V input
XMIB vrst vrst tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58       $ feedback side
XMPA bx   bx   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ mirror load diode
XMPB vrst bx   vdd  vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58          $ mirror load, output
.ends integrator_core
