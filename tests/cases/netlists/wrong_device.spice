* wrong_device.spice, a mirror on a low-threshold PMOS
.subckt wrong_device vdd in out
XMD in  in vdd vdd sky130_fd_pr__pfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends wrong_device
