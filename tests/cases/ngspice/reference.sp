* reference.sp  First-order step and loop gains in ngspice output format

* ------------------------------------------------------------------------------
* Step: tau = 1k * 1.6n = 1.6 us, step of 0.5 V at 2 us
* ------------------------------------------------------------------------------
Vstep  xin   0     pwl(0 0 2u 0 2.001u 0.5)
Rstep  xin   out   1k
Cstep  out   0     1.6n

* ------------------------------------------------------------------------------
* Loop gains: 1000 with poles at 100 Hz and 1 MHz (reg1), 1000 with poles
* at 1 kHz and 1 MHz (reg2), 10 with a pole at 10 kHz (cmfb)
* ------------------------------------------------------------------------------
.param twopi = 6.283185307179586
Vac    ac    0     dc 0 ac 1
E1a    r1a   0     ac 0 1000
R1a    r1a   r1b   1k
C1a    r1b   0     {1/(twopi*1k*100)}
E1b    r1c   0     r1b 0 1
R1b    r1c   r1d   1k
C1b    r1d   0     {1/(twopi*1k*1meg)}
E2a    r2a   0     ac 0 1000
R2a    r2a   r2b   1k
C2a    r2b   0     {1/(twopi*1k*1k)}
E2b    r2c   0     r2b 0 1
R2b    r2c   r2d   1k
C2b    r2d   0     {1/(twopi*1k*1meg)}
Ec     ca    0     ac 0 10
Rc     ca    cb    1k
Cc     cb    0     {1/(twopi*1k*10k)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

tran 10n 20u 0 100n
let y = v(out) * 1e-6
wrdata function.dat y
let t_step = 2e-6
let x_step = 0.5e-6
let nphit = 0.0352
let c = 5e-12
let i_tune = 1.1e-7
echo "t_step $&t_step" > function.par
echo "x_step $&x_step" >> function.par
echo "nphit $&nphit" >> function.par
echo "c $&c" >> function.par
echo "i_tune $&i_tune" >> function.par
echo "vdd 1.8" >> function.par

ac dec 10 10 100meg
let t = v(r1d)
wrdata stability_reg1.dat t
let t = v(r2d)
wrdata stability_reg2.dat t
let t = v(cb)
wrdata stability_cmfb.dat t
.endc
.end
