* ============================================================================
* output_mirror.spice               core output to pin, sense copies
* ============================================================================

.subckt output_mirror vdd vss in out cm ovs ovk

* ----------------------------------------------------------------------------
* PMOS side
* ----------------------------------------------------------------------------
* W/L 1 at L = 4 um: the lag of this diode at 0.1 uA reaches the open-loop
* rate near full scale, and the loss fit sees it, so the devices are kept
* short. Their thermal noise follows W/L, not area. The NMOS side stays at
* L = 8 um, because the pin and the sinking sense copy sit at different
* drain voltages and the overflow threshold follows their difference.
XMPD in  in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ W/L 1, leaves M4 0.1 V at ss
XMPC mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ copy into the NMOS diode
XMPS ovs in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1:1 sourcing copy for overflow
XMPH cm  in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 1:1 common-mode sense, halved in the cmfb by unit devices

* ----------------------------------------------------------------------------
* NMOS side
* ----------------------------------------------------------------------------
XMND mid mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ W/L 1/4, strong inversion for low noise
XMNO out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ output at the pin, long L keeps its drain out of the threshold
XMNK ovk mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1:1 sinking copy for overflow
.ends output_mirror
