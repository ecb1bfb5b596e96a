* ============================================================================
* cmfb.spice                        single-path common-mode feedback
* ============================================================================
* Each core + input receives (I_R - i_CM)/2, so the loop holds the output
* common mode at I_R = I_B with beta = 1/2. Both paths are off in reset,
* because the clamped capacitors leave the loop open and its current would
* otherwise flow into the reset level and can latch the core with M3 off.

.subckt cmfb vdd vss rst cms ir cfl cfr

* ----------------------------------------------------------------------------
* Common-mode sense
* ----------------------------------------------------------------------------
XMND cms cms vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ takes i_CM, strong inversion for matching
XMNL cfl sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ half, sinks i_CM/2 from the left + input
XMNR cfr sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ half, right + input

* ----------------------------------------------------------------------------
* Reference injection
* ----------------------------------------------------------------------------
XMPD ir  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ takes I_R, pin above 0.4 V at ss
XMPL cfl source vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ half, sources I_R/2 into the left + input
XMPR cfr source vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ half, right + input

* ----------------------------------------------------------------------------
* Reset gating
* ----------------------------------------------------------------------------
XMIP rstb rst vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
XMIN rstb rst vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ inverter
XMGN sink rstb cms vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ passes the sense gate out of reset
XMON sink rst  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ holds the sinks off in reset
XMGP source rstb ir vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ NMOS pass, the reference gate sits 1.2 V below vdd at ss
XMOP source rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ holds the sources off in reset
.ends cmfb
