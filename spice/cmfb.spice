* ============================================================================
* cmfb.spice                        steered common-mode feedback
* ============================================================================
* Each core + input receives (I_R - i_CM)/2, so the loop holds the output
* common mode near I_B with beta = 1/2. One sink of i_CM is shared by a split
* pair, so a + input near zero current can only lose what it carries (its node
* stops near cs) and the rest of the sink moves to the other half. In reset the
* gates stay biased and the drain currents are steered to dump nodes.

.subckt cmfb vdd vss rst cms ir cfl cfr

* ----------------------------------------------------------------------------
* Common-mode sense and shared sink
* ----------------------------------------------------------------------------
XMND cms cms vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ two units take 2 i_CM from the full sense copies
XMNE cms cms vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ second unit, so the sink is exactly half
XMNT cs  cms vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58    $ i_CM, shared by both + inputs

* ----------------------------------------------------------------------------
* Split pair
* ----------------------------------------------------------------------------
* Stacked pairs hold the split within 2 nA while the two + inputs differ by
* 0.1 V at 0.9 FS. The split error is an input offset, so every device is its
* own instance.
XMKL ml  kb  cs  vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCL kl  kb  ml  vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMKR mr  kb  cs  vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCR kr  kb  mr  vss sky130_fd_pr__nfet_01v8 w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* Split pair gate
* ----------------------------------------------------------------------------
* A stack replica on a level shifter puts cs 0.39 to 0.43 V up at rest. The
* shifter copies the bias of the loop sources, a regular diode and a
* low-threshold follower, so cs follows them over the corners. With a
* low-threshold diode in place of the shifter, cs fell from 0.42 V at ss_cold
* to 0.30 V at ff_hot, and there a starved + input came within 10 mV of its
* loop source after a 2 FS overload.
XMPB kb  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ I_R/4
XMKB kb  kb  mb  vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ pair replica, twice the pair's density
XMMB mb  kb  kx  vss sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58       $ pair replica
XMPX kg  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58        $ twice XMPB's width, into the level diode
XMGX kg  kg  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ level diode
XMSX kx  kg  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42    $ copy of the diode, takes the replica's and the follower's current
XMXB vdd kg  kx  vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ follower, sets cs

* ----------------------------------------------------------------------------
* Reference injection
* ----------------------------------------------------------------------------
XMPD ir  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ two units take I_R
XMPE ir  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ a half-width copy gave about 0.58 I_R
XMPL pl  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ one unit, I_R/2 into the left + input
XMPR pr  ir  vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58      $ one unit, right + input

* ----------------------------------------------------------------------------
* Reset dump switches
* ----------------------------------------------------------------------------
* The paths to the + inputs are transmission gates, because a + input rises
* above 1 V near full scale where an NMOS pass device alone pinches off. The
* sinks dump into vdd through NMOS and the sources into vss through PMOS,
* which holds both dump nodes within about 0.3 V of the + inputs.
XMIP rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSL cfl  rstb kl  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSR cfr  rstb kr  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQL cfl  rst  kl  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQR cfr  rst  kr  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDL vdd  rst  kl  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDR vdd  rst  kr  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTL cfl  rstb pl  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTR cfr  rstb pr  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUL cfl  rst  pl  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUR cfr  rst  pr  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMEL pl   rstb vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMER pr   rstb vss vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmfb
