* ============================================================================
* output_mirror.spice               core output to pin, sense copies
* ============================================================================

.subckt output_mirror vdd vss in out cm ovs ovk

* ----------------------------------------------------------------------------
* PMOS side
* ----------------------------------------------------------------------------
XMPD in  in  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ W/L 3, core output keeps 0.45 V at ss
XMPC mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ copy into the NMOS diode
XMPS ovs in  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 1:1 sourcing copy for overflow
XMPH cm  in  vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58    $ half width, 1:2 common-mode sense

* ----------------------------------------------------------------------------
* NMOS side
* ----------------------------------------------------------------------------
XMND mid mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ W/L 1, long L for output resistance
XMNO out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ output at the pin
XMNK ovk mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ 1:1 sinking copy for overflow
.ends output_mirror
