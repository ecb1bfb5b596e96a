* ============================================================================
* overflow_comparator.spice        current-balance overflow flags
* ============================================================================

.subckt overflow_comparator vdd vss cal op on ovsp ovsn ovkp ovkn ith outp outn ovf_pos ovf_neg

* ============================================================================
* Threshold sources
* ============================================================================
* Eight long units a bank at 0.11 uA each keep gm/I near 8, so a bank pair
* matches to about 0.6%. Each compare node is held at the diode voltage,
* so the copies see the diode's own drain voltage.
XTD0     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD1     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD2     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD3     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD4     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD5     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD6     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTD7     ith     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode unit
XTP0     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP1     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP2     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP3     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP4     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP5     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP6     ovsn    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTP7     hp7     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switched copy unit
XHP7     ovsn    ovf_pos hp7    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ opens on a trip
XTP8     hp8     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switched copy unit
XHP8     ovsn    ovf_pos hp8    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ opens on a trip
XTN0     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN1     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN2     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN3     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN4     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN5     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN6     ovsp    ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold copy unit
XTN7     hn7     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switched copy unit
XHN7     ovsp    ovf_neg hn7    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ opens on a trip
XTN8     hn8     ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ switched copy unit
XHN8     ovsp    ovf_neg hn8    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ opens on a trip

* ============================================================================
* Positive compare node (ovsn), ovf_pos
* ============================================================================
* The node sums the threshold and the sourcing copy of the other side against
* the sinking current. While cal is high the pin device itself sinks here and
* the sense copy drives the pin.
XSPR     outp    calb    op     vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pin device to the pin
XSPC     ovsn    cal     op     vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pin device to the compare node
XSPK     outp    cal     ovkp   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sense copy to the pin
XSPS     ovsn    calb    ovkp   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sense copy to the compare node

* Clamp loop, holds the node at the threshold diode voltage
XPAT     tp      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ tail, one threshold unit, sets the loop bandwidth
XPA1     ap      ovsn    tp     tp   sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input on the node
XPA2     gp      ith     tp     tp   sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input on the reference
XPAD     ap      ap      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load diode
XPAM     gp      ap      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load mirror
XPC      ovsn    gp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit, weak so the detector trips near zero
XPCC     gp      zp      sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ Miller cap, about 0.2 pF, across the clamp
XPRZ     zp      ovsn    vss sky130_fd_pr__res_high_po_0p35 l=250 $ 250 kohm, moves the Miller zero off the right half plane
XPHG     phg     qp      vg     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ gate to the hold level on a trip
XPHO     phg     qp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate off otherwise
XPHF     vdd     phg     ovsn   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ hold, a quarter of the replica

* Clamp current detector and flag buffer
XPDN0    fp      gp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XPDN1    fp      gp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XPDN2    fp      gp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XPDN3    fp      gp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XPDL0    fp      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XPDL1    fp      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XPDL2    fp      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XPDL3    fp      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XPIN     qp      fp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XPIP     qp      fp      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XPON     ovf_pos qp      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XPOP     ovf_pos qp      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter

* ============================================================================
* Negative compare node (ovsp), ovf_neg
* ============================================================================
* The node sums the threshold and the sourcing copy of the other side against
* the sinking current. While cal is high the pin device itself sinks here and
* the sense copy drives the pin.
XSNR     outn    calb    on     vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pin device to the pin
XSNC     ovsp    cal     on     vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ pin device to the compare node
XSNK     outn    cal     ovkn   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sense copy to the pin
XSNS     ovsp    calb    ovkn   vss  sky130_fd_pr__nfet_01v8_lvt w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   $ sense copy to the compare node

* Clamp loop, holds the node at the threshold diode voltage
XNAT     tn      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ tail, one threshold unit, sets the loop bandwidth
XNA1     an      ovsp    tn     tn   sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input on the node
XNA2     gn      ith     tn     tn   sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58   as=0.58   pd=4.58   ps=4.58   $ input on the reference
XNAD     an      an      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load diode
XNAM     gn      an      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load mirror
XNC      ovsp    gn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit, weak so the detector trips near zero
XNCC     gn      zn      sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 $ Miller cap, about 0.2 pF, across the clamp
XNRZ     zn      ovsp    vss sky130_fd_pr__res_high_po_0p35 l=250 $ 250 kohm, moves the Miller zero off the right half plane
XNHG     nhg     qn      vg     vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   $ gate to the hold level on a trip
XNHO     nhg     qn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ gate off otherwise
XNHF     vdd     nhg     ovsp   vss  sky130_fd_pr__nfet_01v8_lvt w=0.5  l=2    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ hold, a quarter of the replica

* Clamp current detector and flag buffer
XNDN0    fn      gn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XNDN1    fn      gn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XNDN2    fn      gn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XNDN3    fn      gn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=4    ad=0.145  as=0.145  pd=1.58   ps=1.58   $ clamp unit copy
XNDL0    fn      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XNDL1    fn      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XNDL2    fn      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XNDL3    fn      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ load unit
XNIN     qn      fn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XNIP     qn      fn      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XNON     ovf_neg qn      vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XNOP     ovf_neg qn      vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter

* ============================================================================
* Hold level
* ============================================================================
* A replica of the threshold diode at one unit, with an lvt diode on top.
* After a trip the hold follower, a quarter of that diode, keeps the compare
* node about 50 mV under the diode voltage, so the node does not swing into
* the pin devices and the next stage through their coupling.
XB1      nb      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit into the sink diode
XB2      nb      nb      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ sink diode
XR1      vr      vr      vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ threshold diode replica
XR3      vg      ith     vdd    vdd  sky130_fd_pr__pfet_01v8 w=1    l=16   ad=0.29   as=0.29   pd=2.58   ps=2.58   $ unit into the lvt diode
XR2      vg      vg      vr     vss  sky130_fd_pr__nfet_01v8_lvt w=1    l=1    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ lvt diode
XR4      vr      nb      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two units out of the replica
XR5      vr      nb      vss    vss  sky130_fd_pr__nfet_01v8 w=1    l=4    ad=0.29   as=0.29   pd=2.58   ps=2.58   $ two units out of the replica

* ============================================================================
* Mode
* ============================================================================
XMN      calb    cal     vss    vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ inverter
XMP      calb    cal     vdd    vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   $ inverter

.ends overflow_comparator
