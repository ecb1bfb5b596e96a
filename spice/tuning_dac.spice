* ============================================================================
* tuning_dac.spice                 10-bit tuning current DAC and mirror
* ============================================================================

.subckt tuning_dac vdd vss iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itl itr itx

* ============================================================================
* Reference, 8 units of 6.25 nA
* ============================================================================
* Every unit carries a gate-tied cascode of 256 times its W/L, which holds the
* unit drains near 0.15 V in all branches. Cascode m= shares one draw, which is
* harmless because the cascodes do not set the current.
XCR      iref   iref   xr     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8 $ wide short self cascode, m= harmless
XREF0    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF1    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF2    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF3    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF4    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF5    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF6    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XREF7    xr     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching

* ============================================================================
* Upper bits d5 to d9, 1 to 16 units
* ============================================================================
XS5      sum    d5     c5     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC5      c5     iref   x5     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XU5_0    x5     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XS6      sum    d6     c6     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC6      c6     iref   x6     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 $ wide short self cascode, m= harmless
XU6_0    x6     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU6_1    x6     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XS7      sum    d7     c7     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC7      c7     iref   x7     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4 $ wide short self cascode, m= harmless
XU7_0    x7     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU7_1    x7     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU7_2    x7     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU7_3    x7     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XS8      sum    d8     c8     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC8      c8     iref   x8     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8 $ wide short self cascode, m= harmless
XU8_0    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_1    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_2    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_3    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_4    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_5    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_6    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU8_7    x8     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XS9      sum    d9     c9     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC9      c9     iref   x9     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16 $ wide short self cascode, m= harmless
XU9_0    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_1    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_2    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_3    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_4    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_5    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_6    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_7    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_8    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_9    x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_10   x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_11   x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_12   x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_13   x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_14   x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XU9_15   x9     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching

* ============================================================================
* Lower segment reference, one unit divided by 32
* ============================================================================
XCL      pl     iref   xl     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XUL      xl     iref   vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long narrow unit for matching
XQS      pl     pl     yl     vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPS      yl     pl     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long L, matched to XPM
XQM      gl     pl     ym     vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPM      ym     pl     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=16   ad=0.145  as=0.145  pd=1.58   ps=1.58   $ long L, matched to XPS
XCG      gl     gl     xg     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=32 $ wide short self cascode, m= harmless
XLR0     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR1     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR2     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR3     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR4     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR5     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR6     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR7     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR8     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR9     xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR10    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR11    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR12    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR13    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR14    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR15    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR16    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR17    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR18    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR19    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR20    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR21    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR22    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR23    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR24    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR25    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR26    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR27    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR28    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR29    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR30    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XLR31    xg     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line

* ============================================================================
* Lower bits d0 to d4, 1 to 16 units
* ============================================================================
XS0      sum    d0     c0     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC0      c0     gl     x0     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XL0_0    x0     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XS1      sum    d1     c1     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC1      c1     gl     x1     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2 $ wide short self cascode, m= harmless
XL1_0    x1     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL1_1    x1     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XS2      sum    d2     c2     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC2      c2     gl     x2     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4 $ wide short self cascode, m= harmless
XL2_0    x2     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL2_1    x2     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL2_2    x2     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL2_3    x2     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XS3      sum    d3     c3     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC3      c3     gl     x3     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8 $ wide short self cascode, m= harmless
XL3_0    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_1    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_2    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_3    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_4    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_5    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_6    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL3_7    x3     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XS4      sum    d4     c4     vss  sky130_fd_pr__nfet_01v8 w=0.42 l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ long L for low off leakage
XC4      c4     gl     x4     vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16 $ wide short self cascode, m= harmless
XL4_0    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_1    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_2    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_3    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_4    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_5    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_6    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_7    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_8    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_9    x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_10   x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_11   x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_12   x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_13   x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_14   x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line
XL4_15   x4     gl     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ small lower unit, fast gate line

* ============================================================================
* Tuning mirror
* ============================================================================
XPD      sum    sum    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=16   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ long L, strong inversion, low gm/I
XPL      itl    sum    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=16   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ matched to XPD
XPR      itr    sum    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=16   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ matched to XPD
XPX      itx    sum    vdd    vdd  sky130_fd_pr__pfet_01v8 w=1.6  l=16   ad=0.464  as=0.464  pd=3.78   ps=3.78   $ matched to XPD

.ends tuning_dac
