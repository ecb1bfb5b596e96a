* ============================================================================
* overflow_comparator.spice        overflow flags from the output copies
* ============================================================================

.subckt overflow_comparator vdd vss clk ipa ina ipb inb ith ovf_pos ovf_neg
* clk is not used. Both flags are continuous-time.
* The positive summing node is ipa (ovs copy of outp, tied to the ovk copy of
* outn), the negative one is inb (ovs copy of outn, tied to the ovk copy of
* outp). Each sees a net current of +y or -y.

* ============================================================================
* Self bias
* ============================================================================
* The two followers return ith and both offset sinks through this diode, so
* its current is about 0.9 uA / (1 - 3/12) whatever the word or y. Low VT
* keeps the follower drains above the summing nodes at ss_cold.
XPX0     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit, 0.1 uA
XPX1     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX2     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX3     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX4     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX5     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX6     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX7     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX8     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX9     px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX10    px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPX11    px      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ diode unit
XPB      nb      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ unit copy into the sink line
XNB      nb      nb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ long unit, low gm/I for matching
XPT      nt      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ unit copy into the tail line
XNT      nt      nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail diode
* Start-up. With no current in the replica chain vb sits at 0 V, every
* follower is off and the summing nodes fall. The weak inverter then drives
* XSU, which lifts vb until the chain carries its own current.
XSUP     su      vb      vdd     vdd  sky130_fd_pr__pfet_01v8     w=1    l=10   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ weak pull-up, long
XSUN     su      vb      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=4    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XSU      vdd     su      vb      vss  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ start-up injection

* ============================================================================
* Replica of the output mirror diode
* ============================================================================
* mrep copies the voltage of the output mirror's NMOS diode at 1 uA (W/L 1/4,
* a half at the threshold), at a third of its current. vb sits a follower's
* VGS above it, so each summing node rests at that voltage when its follower
* carries the offset current, which is the switching point.
XMP0     mrep    px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ unit copy
XMP1     mrep    px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ unit copy
XMR      mrep    mrep    vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=11   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ same current density as the output diode
XVP      vb      px      vdd     vdd  sky130_fd_pr__pfet_01v8_lvt w=2    l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58 $ unit copy
XVB      vb      vb      mrep    vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ follower replica, diode
XRG      vdd     vb      sr      vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ reference follower, matched to XFP and XFN
XR0      sr      nb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ offset sink, matched to XP0 and XN0

* ============================================================================
* Summing nodes and threshold steering
* ============================================================================
* ith is steered whole to the summing node of the sign of y, so the
* threshold is the bias cell's current with no mirror in its path. The
* latch sets on the positive raw comparator and resets on the negative one.
* The hysteresis current on the other node keeps that comparator off within
* 0.1 FS of zero, so the latch cannot toggle around y = 0.
XFP      px      vb      ipa     vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ follower holds ipa at the diode voltage
XFN      px      vb      inb     vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ follower holds inb at the diode voltage
XP0      ipa     nb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ offset sink, 0.1 uA
XN0      inb     nb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ offset sink, 0.1 uA
XPJ      ina     vdd     ipa     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ triode tie of the port pair
XNJ      ipb     vdd     inb     vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58 $ triode tie of the port pair
XSP      ipa     q       ith     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ threshold switch
XSN      inb     qb      ith     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ threshold switch
XH0      hy      nb      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=20   ad=0.29   as=0.29   pd=2.58   ps=2.58 $ hysteresis sink, 0.1 uA
XHP      ipa     qb      hy      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ hysteresis switch
XHN      inb     q       hy      vss  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29   as=0.29   pd=2.58   ps=2.58 $ hysteresis switch

* ============================================================================
* Raw comparator, positive summing node
* ============================================================================
* Three preamplifier stages, then a differential to single-ended output
XPT10    t1p     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XPT11    t1p     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XPI1P    m1p     ipa     t1p     vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ large pair, offset
XPI1N    p1p     sr      t1p     vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ large pair, offset
XPD1P    p1p     p1p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XPD1N    m1p     m1p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XPX1P    p1p     m1p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XPX1N    m1p     p1p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XPT20    t2p     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XPT21    t2p     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XPI2P    m2p     p1p     t2p     vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ offset after stage 1 gain
XPI2N    p2p     m1p     t2p     vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ offset after stage 1 gain
XPD2P    p2p     p2p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XPD2N    m2p     m2p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XPX2P    p2p     m2p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XPX2N    m2p     p2p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XPT30    t3p     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XPT31    t3p     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XPI3P    m3p     p2p     t3p     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ offset after two stages
XPI3N    p3p     m2p     t3p     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ offset after two stages
XPD3P    p3p     p3p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XPD3N    m3p     m3p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XPX3P    p3p     m3p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XPX3N    m3p     p3p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XPPO     op      m3p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ copy of the load diode
XPPR     rp      p3p     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ copy of the load diode
XPNR     rp      rp      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ short mirror
XPNO     op      rp      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ short mirror
XPVN     rawpb   op      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ minimum inverter
XPVP     rawpb   op      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ minimum inverter

* ============================================================================
* Raw comparator, negative summing node
* ============================================================================
* Three preamplifier stages, then a differential to single-ended output
XNT10    t1n     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XNT11    t1n     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XNI1P    m1n     inb     t1n     vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ large pair, offset
XNI1N    p1n     sr      t1n     vss  sky130_fd_pr__nfet_01v8     w=8    l=2    ad=2.32   as=2.32   pd=16.58  ps=16.58 $ large pair, offset
XND1P    p1n     p1n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XND1N    m1n     m1n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XNX1P    p1n     m1n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XNX1N    m1n     p1n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XNT20    t2n     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XNT21    t2n     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XNI2P    m2n     p1n     t2n     vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ offset after stage 1 gain
XNI2N    p2n     m1n     t2n     vss  sky130_fd_pr__nfet_01v8     w=4    l=1    ad=1.16   as=1.16   pd=8.58   ps=8.58 $ offset after stage 1 gain
XND2P    p2n     p2n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XND2N    m2n     m2n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XNX2P    p2n     m2n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XNX2N    m2n     p2n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XNT30    t3n     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XNT31    t3n     nt      vss     vss  sky130_fd_pr__nfet_01v8     w=1    l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58 $ tail unit
XNI3P    m3n     p2n     t3n     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ offset after two stages
XNI3N    p3n     m2n     t3n     vss  sky130_fd_pr__nfet_01v8     w=2    l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58 $ offset after two stages
XND3P    p3n     p3n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XND3N    m3n     m3n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ short diode load
XNX3P    p3n     m3n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XNX3N    m3n     p3n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.36 ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ cross load, 0.58 of diode
XNPO     on      m3n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ copy of the load diode
XNPR     rn      p3n     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.5  l=0.25 ad=0.145  as=0.145  pd=1.58   ps=1.58 $ copy of the load diode
XNNR     rn      rn      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ short mirror
XNNO     on      rn      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ short mirror
XNVN     rawnb   on      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ minimum inverter
XNVP     rawnb   on      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42 $ minimum inverter

* ============================================================================
* Sign latch and flag gates
* ============================================================================
* rawpb and rawnb are low while a summing node holds more than its sinks
XLQPA    q       rawpb   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLQPB    q       qb      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLQNA    q       rawpb   lqx     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XLQNB    lqx     qb      vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XLBPA    qb      rawnb   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLBPB    qb      q       vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XLBNA    qb      rawnb   lbx     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XLBNB    lbx     q       vss     vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XGPPA    gpx     rawpb   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XGPPB    ovf_pos qb      gpx     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XGPNA    ovf_pos rawpb   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGPNB    ovf_pos qb      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGNPA    gnx     rawnb   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XGNPB    ovf_neg q       gnx     vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
XGNNA    ovf_neg rawnb   vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
XGNNB    ovf_neg q       vss     vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

.ends overflow_comparator
