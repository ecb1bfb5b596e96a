* ============================================================================
* input_mirror.spice                PMOS input diode with two copies
* ============================================================================

.subckt input_mirror vdd in o1 o2
XMD  in in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ W/L 1, VSG 1.25 V at 1.05 uA and ss, low gm/I for matching
XM1  o1 in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy into the left half
XM2  o2 in vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ copy into the right half
.ends input_mirror
