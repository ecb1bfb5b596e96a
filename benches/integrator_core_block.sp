integrator_core_block: open-loop ramp of the integrator core
* ============================================================================
* integrator_core_block.sp          time constant of the core alone
* ============================================================================
.param ib=0.55u itune=110n x=0.2u trelease=5u
.param t1=6u t2=8u
.csparam itune={itune} x={x} t1={t1} t2={t2}

* ----------------------------------------------------------------------------
* Supplies, bias and reset
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Iib   ib   0 {ib}
Rib   ib   0 1g
Vrst  rstd 0 PWL(0 {vdd} {trelease} {vdd} {trelease+10n} 0)
Rrst  rstd rst 1k

* ----------------------------------------------------------------------------
* Inputs I_B +- x/2 from 100 Mohm sources, the left half rising
* ----------------------------------------------------------------------------
Iilp  vdd ilp {ib+x/2}
Rilp  vdd ilp 100meg
Iiln  vdd iln {ib-x/2}
Riln  vdd iln 100meg
Iirp  vdd irp {ib-x/2}
Rirp  vdd irp 100meg
Iirn  vdd irn {ib+x/2}
Rirn  vdd irn 100meg

* ----------------------------------------------------------------------------
* Tuning currents and held outputs
* ----------------------------------------------------------------------------
Iitl  vdd itl {itune}
Ritl  vdd itl 1g
Iitr  vdd itr {itune}
Ritr  vdd itr 1g
Iitx  vdd itx {itune}
Ritx  vdd itx 1g
Vyl   yl  0 {vdd-0.7}
Vyr   yr  0 {vdd-0.7}

xdut vdd 0 ib rst ilp iln irp irn itl itr itx yl yr integrator_core

* ----------------------------------------------------------------------------
* Ramp rate and slope of the capacitor voltage
* ----------------------------------------------------------------------------
* The ramp gives tau = x/(dy/dt). The output current of M4 falls by e for
* each n*phi_t that the capacitor rises, so the ratio holds the loop's k and
* the load on the capacitor node, not the slope factor.
.control
set num_threads=1
save i(Vyl) i(Vyr) v(xdut.capl)
tran 5n 9u
meas tran yl1 find i(Vyl) at=$&t1
meas tran yl2 find i(Vyl) at=$&t2
meas tran yr1 find i(Vyr) at=$&t1
meas tran yr2 find i(Vyr) at=$&t2
meas tran vc1 find v(xdut.capl) at=$&t1
meas tran vc2 find v(xdut.capl) at=$&t2
let rate = ((yr2 - yl2) - (yr1 - yl1))/($&t2 - $&t1)
let tau = $&x/rate
let nphit = (vc1 - vc2)/ln(yl2/yl1)
let tau_ratio = tau*$&itune/(nphit*5e-12)
let tau_us = 1e6*tau
let nphit_mv = 1000*nphit
echo "tau_us = $&tau_us"
echo "nphit_mv = $&nphit_mv"
echo "tau_ratio = $&tau_ratio"
.endc
.end
