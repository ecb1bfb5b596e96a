* ============================================================================
* tuning_dac.spice                 10-bit tuning current DAC and mirror
* ============================================================================

.subckt tuning_dac vdd vss iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itl itr itx

* ============================================================================
* Bit complements
* ============================================================================
* Every bit steers its current between the mirror and the supply, so no unit
* or cascode node moves when the word changes and the gate lines stay quiet.
XIN0     b0     d0     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ minimum inverter
XIP0     b0     d0     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN1     b1     d1     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP1     b1     d1     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN2     b2     d2     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP2     b2     d2     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN3     b3     d3     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP3     b3     d3     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN4     b4     d4     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP4     b4     d4     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN5     b5     d5     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP5     b5     d5     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN6     b6     d6     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP6     b6     d6     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN7     b7     d7     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP7     b7     d7     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN8     b8     d8     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP8     b8     d8     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIN9     b9     d9     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XIP9     b9     d9     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   

* ============================================================================
* Reference, 8 units of 25 nA
* ============================================================================
XCR0     iref   iref   xr0    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58    $ self cascode, 128 times the unit's W/L
XREF0    xr0    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58    $ 25 nA unit, long for matching
XCR1     iref   iref   xr1    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF1    xr1    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XCR2     iref   iref   xr2    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF2    xr2    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XCR3     iref   iref   xr3    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF3    xr3    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XCR4     iref   iref   xr4    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF4    xr4    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XCR5     iref   iref   xr5    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF5    xr5    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XCR6     iref   iref   xr6    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF6    xr6    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XCR7     iref   iref   xr7    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XREF7    xr7    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   

* ============================================================================
* Upper bits d5 to d9, 1 to 16 units, steered
* ============================================================================
XC5_0    c5     iref   x5_0   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU5_0    x5_0   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XS5      sum    d5     c5     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ to the mirror
XD5      vdd    b5     c5     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ to the supply
XC6_0    c6     iref   x6_0   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU6_0    x6_0   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC6_1    c6     iref   x6_1   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU6_1    x6_1   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XS6      sum    d6     c6     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD6      vdd    b6     c6     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC7_0    c7     iref   x7_0   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU7_0    x7_0   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC7_1    c7     iref   x7_1   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU7_1    x7_1   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC7_2    c7     iref   x7_2   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU7_2    x7_2   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC7_3    c7     iref   x7_3   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU7_3    x7_3   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XS7      sum    d7     c7     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD7      vdd    b7     c7     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC8_0    c8     iref   x8_0   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_0    x8_0   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_1    c8     iref   x8_1   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_1    x8_1   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_2    c8     iref   x8_2   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_2    x8_2   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_3    c8     iref   x8_3   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_3    x8_3   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_4    c8     iref   x8_4   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_4    x8_4   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_5    c8     iref   x8_5   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_5    x8_5   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_6    c8     iref   x8_6   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_6    x8_6   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC8_7    c8     iref   x8_7   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU8_7    x8_7   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XS8      sum    d8     c8     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD8      vdd    b8     c8     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC9_0    c9     iref   x9_0   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_0    x9_0   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_1    c9     iref   x9_1   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_1    x9_1   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_2    c9     iref   x9_2   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_2    x9_2   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_3    c9     iref   x9_3   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_3    x9_3   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_4    c9     iref   x9_4   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_4    x9_4   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_5    c9     iref   x9_5   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_5    x9_5   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_6    c9     iref   x9_6   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_6    x9_6   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_7    c9     iref   x9_7   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_7    x9_7   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_8    c9     iref   x9_8   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_8    x9_8   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_9    c9     iref   x9_9   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_9    x9_9   iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_10   c9     iref   x9_10  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_10   x9_10  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_11   c9     iref   x9_11  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_11   x9_11  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_12   c9     iref   x9_12  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_12   x9_12  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_13   c9     iref   x9_13  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_13   x9_13  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_14   c9     iref   x9_14  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_14   x9_14  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XC9_15   c9     iref   x9_15  vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XU9_15   x9_15  iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XS9      sum    d9     c9     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD9      vdd    b9     c9     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   

* ============================================================================
* Lower segment reference, one unit divided by 32
* ============================================================================
* The flip is half the unit length, so the lower gate line comes up within
* a few microseconds of the bias.
XCL      pl     iref   xl     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   
XUL      xl     iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   
XPS      pl     pl     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=8    ad=0.145  as=0.145  pd=1.58   ps=1.58    $ flip diode
XPM      gl     pl     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=8    ad=0.145  as=0.145  pd=1.58   ps=1.58    $ matched to XPS
XCG0     gl     gl     xg0    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ low-threshold self cascode, 90 mV on the unit
XLR0     xg0    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ 0.78 nA unit
XCG1     gl     gl     xg1    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR1     xg1    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG2     gl     gl     xg2    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR2     xg2    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG3     gl     gl     xg3    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR3     xg3    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG4     gl     gl     xg4    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR4     xg4    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG5     gl     gl     xg5    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR5     xg5    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG6     gl     gl     xg6    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR6     xg6    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG7     gl     gl     xg7    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR7     xg7    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG8     gl     gl     xg8    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR8     xg8    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG9     gl     gl     xg9    vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR9     xg9    gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG10    gl     gl     xg10   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR10    xg10   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG11    gl     gl     xg11   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR11    xg11   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG12    gl     gl     xg12   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR12    xg12   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG13    gl     gl     xg13   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR13    xg13   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG14    gl     gl     xg14   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR14    xg14   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG15    gl     gl     xg15   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR15    xg15   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG16    gl     gl     xg16   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR16    xg16   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG17    gl     gl     xg17   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR17    xg17   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG18    gl     gl     xg18   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR18    xg18   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG19    gl     gl     xg19   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR19    xg19   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG20    gl     gl     xg20   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR20    xg20   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG21    gl     gl     xg21   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR21    xg21   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG22    gl     gl     xg22   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR22    xg22   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG23    gl     gl     xg23   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR23    xg23   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG24    gl     gl     xg24   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR24    xg24   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG25    gl     gl     xg25   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR25    xg25   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG26    gl     gl     xg26   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR26    xg26   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG27    gl     gl     xg27   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR27    xg27   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG28    gl     gl     xg28   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR28    xg28   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG29    gl     gl     xg29   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR29    xg29   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG30    gl     gl     xg30   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR30    xg30   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XCG31    gl     gl     xg31   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XLR31    xg31   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   

* ============================================================================
* Lower bits d0 to d4, 1 to 16 units, steered
* ============================================================================
XC0_0    c0     gl     x0_0   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL0_0    x0_0   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XS0      sum    d0     c0     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD0      vdd    b0     c0     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC1_0    c1     gl     x1_0   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL1_0    x1_0   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC1_1    c1     gl     x1_1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL1_1    x1_1   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XS1      sum    d1     c1     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD1      vdd    b1     c1     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC2_0    c2     gl     x2_0   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL2_0    x2_0   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC2_1    c2     gl     x2_1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL2_1    x2_1   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC2_2    c2     gl     x2_2   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL2_2    x2_2   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC2_3    c2     gl     x2_3   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL2_3    x2_3   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XS2      sum    d2     c2     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD2      vdd    b2     c2     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_0    c3     gl     x3_0   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_0    x3_0   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_1    c3     gl     x3_1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_1    x3_1   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_2    c3     gl     x3_2   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_2    x3_2   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_3    c3     gl     x3_3   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_3    x3_3   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_4    c3     gl     x3_4   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_4    x3_4   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_5    c3     gl     x3_5   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_5    x3_5   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_6    c3     gl     x3_6   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_6    x3_6   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC3_7    c3     gl     x3_7   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL3_7    x3_7   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XS3      sum    d3     c3     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD3      vdd    b3     c3     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_0    c4     gl     x4_0   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_0    x4_0   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_1    c4     gl     x4_1   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_1    x4_1   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_2    c4     gl     x4_2   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_2    x4_2   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_3    c4     gl     x4_3   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_3    x4_3   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_4    c4     gl     x4_4   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_4    x4_4   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_5    c4     gl     x4_5   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_5    x4_5   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_6    c4     gl     x4_6   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_6    x4_6   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_7    c4     gl     x4_7   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_7    x4_7   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_8    c4     gl     x4_8   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_8    x4_8   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_9    c4     gl     x4_9   vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_9    x4_9   gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_10   c4     gl     x4_10  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_10   x4_10  gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_11   c4     gl     x4_11  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_11   x4_11  gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_12   c4     gl     x4_12  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_12   x4_12  gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_13   c4     gl     x4_13  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_13   x4_13  gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_14   c4     gl     x4_14  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_14   x4_14  gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XC4_15   c4     gl     x4_15  vss  sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XL4_15   x4_15  gl     vss    vss  sky130_fd_pr__nfet_01v8     w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XS4      sum    d4     c4     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   
XD4      vdd    b4     c4     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   

* ============================================================================
* Tuning mirror, 4 to 1
* ============================================================================
* A 0.42/16 pfet_01v8 needs 1.44 V of gate-source voltage at 200 nA and
* ss_cold, which would leave the summing node at 0.18 V as a diode. The
* follower XF closes the loop instead and holds sum about 0.55 V above pg, so
* the current switches and cascodes keep their headroom.

* Input side
XPI0     mi     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long and narrow, low gm/I for low channel noise
XPC0     sum    pg     mi     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ self cascode, holds XPI near 0.35 V of VDS
XPI1     mi     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPC1     sum    pg     mi     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPI2     mi     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPC2     sum    pg     mi     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPI3     mi     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPC3     sum    pg     mi     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Output copies
XPL      ml     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ matched to one input unit
XPLC     itl    pg     ml     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ copies within 0.05% from 0.6 to 0.8 V
XPR      mr     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPRC     itr    pg     mr     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58
XPX      mx     pg     vdd    vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=16   ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XPXC     itx    pg     mx     vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58

* Level-shift follower and its 200 nA sink
XF       vdd    sum    pg     vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ low VGS keeps XPC saturated at ff_hot
XCF0     pg     iref   xf0    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ reference unit, 25 nA
XUF0     xf0    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF1     pg     iref   xf1    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF1     xf1    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF2     pg     iref   xf2    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF2     xf2    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF3     pg     iref   xf3    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF3     xf3    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF4     pg     iref   xf4    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF4     xf4    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF5     pg     iref   xf5    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF5     xf5    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF6     pg     iref   xf6    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF6     xf6    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58
XCF7     pg     iref   xf7    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58
XUF7     xf7    iref   vss    vss  sky130_fd_pr__nfet_01v8     w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58

* Loop compensation
* The pg node, seven long gates on the follower, is the second pole, so sum
* carries the dominant pole.
XCC      sum    vss    sky130_fd_pr__cap_mim_m3_1 w=15 l=15 mult=1 $ 0.45 pF

.ends tuning_dac
