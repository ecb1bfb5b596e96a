* ============================================================================
* output_mirror.spice               core output to pin, sense copies
* ============================================================================

.subckt output_mirror vdd vss in out cm ovs ovk

* ----------------------------------------------------------------------------
* PMOS side
* ----------------------------------------------------------------------------
XMPD in  in  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ W/L 1, lowest gm/I that leaves M4 0.1 V at ss
XMPC mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ copy into the NMOS diode
XMPS ovs in  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ 1:1 sourcing copy for overflow
XMPH cm  in  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ half width, 1:2 common-mode sense

* ----------------------------------------------------------------------------
* NMOS side
* ----------------------------------------------------------------------------
XMND mid mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ W/L 1/4, strong inversion for low noise
XMNO out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ output at the pin
XMNK ovk mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 1:1 sinking copy for overflow
.ends output_mirror
