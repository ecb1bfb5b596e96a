* no_junctions.spice, a copy without its junction areas on a continuation line
.subckt no_junctions vss in out
XMD in  in vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
XMO out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ pd=2.58
.ends no_junctions
