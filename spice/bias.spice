* ============================================================================
* bias.spice                       bench bias distribution for the tile
* ============================================================================

.subckt bias vdd vss ibias ib ir ith iref

* ============================================================================
* Input, 20 units of 50 nA
* ============================================================================
XR       ibias  vdd    gm     vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ triode drop sets unit VDS, 1 uA from an overdriven pin at ss
XCI0     gm     ibias  si0    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI0     si0    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI1     gm     ibias  si1    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI1     si1    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI2     gm     ibias  si2    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI2     si2    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI3     gm     ibias  si3    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI3     si3    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI4     gm     ibias  si4    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI4     si4    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI5     gm     ibias  si5    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI5     si5    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI6     gm     ibias  si6    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI6     si6    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI7     gm     ibias  si7    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI7     si7    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI8     gm     ibias  si8    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI8     si8    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI9     gm     ibias  si9    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI9     si9    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI10    gm     ibias  si10   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI10    si10   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI11    gm     ibias  si11   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI11    si11   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI12    gm     ibias  si12   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI12    si12   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI13    gm     ibias  si13   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI13    si13   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI14    gm     ibias  si14   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI14    si14   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI15    gm     ibias  si15   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI15    si15   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI16    gm     ibias  si16   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI16    si16   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI17    gm     ibias  si17   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI17    si17   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI18    gm     ibias  si18   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI18    si18   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching
XCI19    gm     ibias  si19   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short cascode, low VGS
XMI19    si19   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ long L for matching

* ============================================================================
* Overflow threshold, 18 units
* ============================================================================
XCT0     ith    ibias  st0    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT0     st0    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT1     ith    ibias  st1    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT1     st1    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT2     ith    ibias  st2    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT2     st2    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT3     ith    ibias  st3    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT3     st3    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT4     ith    ibias  st4    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT4     st4    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT5     ith    ibias  st5    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT5     st5    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT6     ith    ibias  st6    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT6     st6    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT7     ith    ibias  st7    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT7     st7    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT8     ith    ibias  st8    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT8     st8    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT9     ith    ibias  st9    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT9     st9    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT10    ith    ibias  st10   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT10    st10   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT11    ith    ibias  st11   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT11    st11   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT12    ith    ibias  st12   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT12    st12   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT13    ith    ibias  st13   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT13    st13   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT14    ith    ibias  st14   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT14    st14   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT15    ith    ibias  st15   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT15    st15   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT16    ith    ibias  st16   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT16    st16   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCT17    ith    ibias  st17   vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMT17    st17   gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit

* ============================================================================
* Core and common-mode bias, 11 units each
* ============================================================================
* m=11 is used on the two class-A bias outputs, which need only a few percent.
XCB      ib     ibias  sb     vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=11 $ unit cascode, m= harmless
XMB      sb     gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   m=11 $ unit, m= harmless
XCR      ir     ibias  sr     vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=11 $ unit cascode, m= harmless
XMR      sr     gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   m=11 $ unit, m= harmless

* ============================================================================
* DAC reference, four units turned into a 200 nA source
* ============================================================================
XCF0     pf     ibias  sf0    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMF0     sf0    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCF1     pf     ibias  sf1    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMF1     sf1    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCF2     pf     ibias  sf2    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMF2     sf2    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XCF3     pf     ibias  sf3    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ matched cascode
XMF3     sf3    gm     vss    vss  sky130_fd_pr__nfet_01v8 w=1.2  l=10   ad=0.348  as=0.348  pd=2.98   ps=2.98   $ matched unit
XPF      pf     pf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ long L, low VDS sensitivity
XPO      iref   pf     vdd    vdd  sky130_fd_pr__pfet_01v8 w=4    l=8    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ same as XPF

.ends bias
