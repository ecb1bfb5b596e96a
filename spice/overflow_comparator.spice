* ============================================================================
* overflow_comparator.spice        overflow flags from the output copies
* ============================================================================

.subckt overflow_comparator vdd vss clk ipa ina ipb inb ith ovf_pos ovf_neg
* clk is not used. Both flags are continuous-time.

* ============================================================================
* Threshold chain
* ============================================================================
XPD0C    ith    ith    xpd0y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPD0     xpd0y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XPD1C    ith    ith    xpd1y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPD1     xpd1y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XPD2C    ith    ith    xpd2y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPD2     xpd2y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XPD3C    ith    ith    xpd3y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPD3     xpd3y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XPD4C    ith    ith    xpd4y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPD4     xpd4y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XPD5C    ith    ith    xpd5y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPD5     xpd5y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XPCC     vb     ith    xpcy   vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XPC      xpcy   ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XTC0     vb     vb     gth    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, low VGS, weak inversion
XTC1     vb     vb     gth    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, low VGS, weak inversion
XTC2     vb     vb     gth    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, low VGS, weak inversion
XTD      gth    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA

* ============================================================================
* Reference node
* ============================================================================
* Replica of a summing node at zero net input, shared by both comparators.
XRG      vdd    vb     sr     vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, low VGS, weak inversion
XRS      sr     gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=6    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched pair, 66 nA

* ============================================================================
* Comparator A, ovf_pos
* ============================================================================
* Summing node and its regulation. The tie puts both ports on one node.
* Its supply is limited to 0.6 uA, so the node drops out of regulation
* only when y is more than 0.35 FS below this threshold. The long trim
* devices gain on the units from ff_hot to ss_cold, which cancels most of the
* threshold's own corner slope (1.9% FS over the corners with one trim
* device, 0.6% with two, overflow bench on the drawn cells).
XAS0     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAS1     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAS2     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAS3     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAS4     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAK0     ina    gth    ak     vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two stacked units, 75 nA
XAK1     ak     gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lower unit of the stack
XAB0     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=5.2  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 75 nA, rises from ff to ss against the units
XAB1     ina    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=5.2  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second trim device
XAG      da     vb     ina    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, low VGS, weak inversion
XAL0C    da     ith    xal0y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XAL0     xal0y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XAL1C    da     ith    xal1y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XAL1     xal1y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XAL2C    da     ith    xal2y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XAL2     xal2y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XAL3C    da     ith    xal3y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XAL3     xal3y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XAJ      ipa    vdd    ina    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ triode tie of the port pair

* Three preamplifier stages, then a differential to single-ended output
XAT10    t1a    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAT11    t1a    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAI1P    m1a    ina    t1a    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XAI1N    p1a    sr     t1a    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XAD1P    p1a    p1a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XAD1N    m1a    m1a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XAX1P    p1a    m1a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XAX1N    m1a    p1a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XAT20    t2a    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAT21    t2a    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAI2P    m2a    p1a    t2a    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XAI2N    p2a    m1a    t2a    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XAD2P    p2a    p2a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XAD2N    m2a    m2a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XAX2P    p2a    m2a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XAX2N    m2a    p2a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XAT30    t3a    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAT31    t3a    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XAI3P    m3a    p2a    t3a    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XAI3N    p3a    m2a    t3a    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XAD3P    p3a    p3a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XAD3N    m3a    m3a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XAX3P    p3a    m3a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XAX3N    m3a    p3a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XAPO     oa     m3a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ copy of the load diode
XAPR     ra     p3a    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ copy of the load diode
XANR     ra     ra     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ short mirror
XANO     oa     ra     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ short mirror
XAVN     qa     oa     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
XAVP     qa     oa     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
XAWN     ovf_pos qa     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
XAWP     ovf_pos qa     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter

* ============================================================================
* Comparator B, ovf_neg
* ============================================================================
XBS0     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBS1     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBS2     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBS3     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBS4     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBK0     ipb    gth    bk     vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two stacked units, 75 nA
XBK1     bk     gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lower unit of the stack
XBB0     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=5.2  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ 75 nA, rises from ff to ss against the units
XBB1     ipb    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=5.2  ad=0.29   as=0.29   pd=2.58   ps=2.58   $ second trim device
XBG      db     vb     ipb    vss  sky130_fd_pr__nfet_01v8 w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide, low VGS, weak inversion
XBL0C    db     ith    xbl0y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XBL0     xbl0y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XBL1C    db     ith    xbl1y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XBL1     xbl1y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XBL2C    db     ith    xbl2y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XBL2     xbl2y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XBL3C    db     ith    xbl3y  vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   $ wide short self cascode
XBL3     xbl3y  ith    vdd    vdd  sky130_fd_pr__pfet_01v8 w=2    l=8    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long L unit, 0.15 uA
XBJ      inb    vdd    ipb    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ triode tie of the port pair
XBT10    t1b    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBT11    t1b    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBI1P    m1b    ipb    t1b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XBI1N    p1b    sr     t1b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XBD1P    p1b    p1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XBD1N    m1b    m1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XBX1P    p1b    m1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XBX1N    m1b    p1b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XBT20    t2b    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBT21    t2b    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBI2P    m2b    p1b    t2b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XBI2N    p2b    m1b    t2b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XBD2P    p2b    p2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XBD2N    m2b    m2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XBX2P    p2b    m2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XBX2N    m2b    p2b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XBT30    t3b    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBT31    t3b    gth    vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ matched unit, 0.15 uA
XBI3P    m3b    p2b    t3b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XBI3N    p3b    m2b    t3b    vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ short, low capacitance
XBD3P    p3b    p3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XBD3N    m3b    m3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ short diode load
XBX3P    p3b    m3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XBX3N    m3b    p3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ cross load, 0.58 of diode
XBPO     ob     m3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ copy of the load diode
XBPR     rb     p3b    vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58   $ copy of the load diode
XBNR     rb     rb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ short mirror
XBNO     ob     rb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ short mirror
XBVN     qb     ob     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
XBVP     qb     ob     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
XBWN     ovf_neg qb     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter
XBWP     ovf_neg qb     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ minimum inverter

.ends overflow_comparator
