* tian.sp  Tian loop gain of a linear amplifier loop

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
* An inverting gain of 1000 with a pole at 1 kHz drives the break through
* ro = 10k. The load side holds rin || cin and the 90k/10k feedback divider,
* which returns to the gain stage. The 50k load against ro keeps the return
* ratio well away from the plain voltage ratio across the probe.
.param twopi = 6.283185307179586

.subckt amplifier out in a=1000 r1=1k c1={1/(twopi*1k*1k)} ro=10k
+ rin=100k cin={1/(twopi*(10k*50k/60k)*200k)} rf1=90k rf2=10k
E1     e1    0     0     fb    {a}
R1     e1    p1    {r1}
C1     p1    0     {c1}
E2     e2    0     p1    0     1
Ro     e2    out   {ro}
Rin    in    0     {rin}
Cin    in    0     {cin}
Rf1    in    fb    {rf1}
Rf2    fb    0     {rf2}
.ends

* ------------------------------------------------------------------------------
* Probes
* ------------------------------------------------------------------------------
* Vi has its + terminal on node x and Ii pushes current into x. The x node is
* the amplifier output in drive and its input in load, both valid. In swap the
* + terminal of Vi is on the input while Ii still pushes into the output, which
* breaks the rule and must not give the return ratio.
Xdrive xd    yd    amplifier
Vidrv  xd    yd    dc 0 ac 1
Iidrv  0     xd    dc 0 ac 0

Xload  yl    xl    amplifier
Viload xl    yl    dc 0 ac 1
Iiload 0     xl    dc 0 ac 0

Xswap  os    is    amplifier
Viswap is    os    dc 0 ac 1
Iiswap 0     os    dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run 1 drives Vi, run 2 drives Ii
ac dec 20 10 100meg
alter Vidrv  acmag=0
alter Viload acmag=0
alter Viswap acmag=0
alter Iidrv  acmag=1
alter Iiload acmag=1
alter Iiswap acmag=1
ac dec 20 10 100meg

let v1 = ac1.v(xd)
let i1 = ac1.vidrv#branch
let v2 = v(xd)
let i2 = vidrv#branch
wrdata stability_cmfb.dat v1 i1 v2 i2

let v1 = ac1.v(xl)
let i1 = ac1.viload#branch
let v2 = v(xl)
let i2 = viload#branch
wrdata tian_load.dat v1 i1 v2 i2

let v1 = ac1.v(os)
let i1 = ac1.viswap#branch
let v2 = v(os)
let i2 = viswap#branch
wrdata tian_swap.dat v1 i1 v2 i2
.endc
.end
