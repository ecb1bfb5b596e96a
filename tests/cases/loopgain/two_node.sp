* two_node.sp  Two-node return ratio of linear regulation loops

* ------------------------------------------------------------------------------
* Loops
* ------------------------------------------------------------------------------
* n1 (r1 || c1, pole at 100 Hz) drives n2 (r2 || c2, pole at 1 MHz) through
* gm, and n2 drives n1 back through g12. Node n3 hangs on n2 through r3 and c3,
* so the measured pair is a reduction of a three-node loop.
.param twopi = 6.283185307179586

.subckt pair n1 n2 gm=1m g12=-1m c3=100p
+ r1=100k c1={1/(twopi*100k*100)} r2=10k c2={1/(twopi*10k*1meg)} r3=1k
G21    0     n2    n1    0     {gm}
G12    0     n1    n2    0     {g12}
R1     n1    0     {r1}
C1     n1    0     {c1}
R2     n2    0     {r2}
C2     n2    0     {c2}
R3     n2    n3    {r3}
C3     n3    0     {c3}
.ends

* negative feedback in reg1, reg2 and pull, positive in pos
Xreg1  a1    a2    pair  gm=1m  g12=-1m  c3=100p
Xreg2  b1    b2    pair  gm=2m  g12=-2m  c3=47p
Xpull  u1    u2    pair  gm=1m  g12=-1m  c3=100p
Xpos   p1    p2    pair  gm=1m  g12=1m   c3=100p

* ------------------------------------------------------------------------------
* Injections
* ------------------------------------------------------------------------------
* Every source pushes current into its node except Ipullb, which pulls it out
* of n2 to show that the direction of either injection drops out of T.
Ireg1a 0     a1    dc 0 ac 1
Ireg1b 0     a2    dc 0 ac 0
Ireg2a 0     b1    dc 0 ac 1
Ireg2b 0     b2    dc 0 ac 0
Ipulla 0     u1    dc 0 ac 1
Ipullb u2    0     dc 0 ac 0
Iposa  0     p1    dc 0 ac 1
Iposb  0     p2    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run a drives n1, run b drives n2
ac dec 20 10 100meg
alter Ireg1a acmag=0
alter Ireg2a acmag=0
alter Ipulla acmag=0
alter Iposa  acmag=0
alter Ireg1b acmag=1
alter Ireg2b acmag=1
alter Ipullb acmag=1
alter Iposb  acmag=1
ac dec 20 10 100meg

let v1a = ac1.v(a1)
let v2a = ac1.v(a2)
let v1b = v(a1)
let v2b = v(a2)
wrdata stability_reg1.dat v1a v2a v1b v2b

let v1a = ac1.v(b1)
let v2a = ac1.v(b2)
let v1b = v(b1)
let v2b = v(b2)
wrdata stability_reg2.dat v1a v2a v1b v2b

let v1a = ac1.v(u1)
let v2a = ac1.v(u2)
let v1b = v(u1)
let v2b = v(u2)
wrdata two_node_pull.dat v1a v2a v1b v2b

let v1a = ac1.v(p1)
let v2a = ac1.v(p2)
let v1b = v(p1)
let v2b = v(p2)
wrdata two_node_positive.dat v1a v2a v1b v2b
.endc
.end
