loop: loop gain of the tile in unity feedback at y = 0
* ============================================================================
* loop.sp                           excess phase and stage phases
* ============================================================================
* The tile's wiring is repeated here with zero-volt probes between the
* cells, so every cell is the tile's own and each stage's current is read.
.include stimulus.spice

.param word=563

* ----------------------------------------------------------------------------
* Supplies, bias and logic
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Ibias vdd  ibias 1u
Rbias vdd  ibias 1g
Vcal  cal  0 0
Vrst  rst  0 0
xword d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 0 word_source word={word} high={vdd}

* ----------------------------------------------------------------------------
* Tile cells with probes, unity feedback
* ----------------------------------------------------------------------------
xbias  vdd 0 ibias ib ir ith iref                                   bias
xdac   vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itl itr itx         tuning_dac
xcore  vdd 0 ib rst ilp iln irp irn itl itr itx yl yr               integrator_core
xinp   vdd dinp mlp mrn                                             input_mirror
xinn   vdd dinn mln mrp                                             input_mirror
xoutp  vdd 0 myl op cms ovsp ovkp                                   output_mirror
xoutn  vdd 0 myr on cms ovsn ovkn                                   output_mirror
xcmfb  vdd 0 rst cms ir ilp irp                                     cmfb
xovf   vdd 0 cal op on ovsp ovsn ovkp ovkn ith outp outn ovf_pos ovf_neg
+      overflow_comparator
Cw_ilp  ilp  0 30f
Cw_iln  iln  0 30f
Cw_irp  irp  0 30f
Cw_irn  irn  0 30f
Cw_yl   yl   0 30f
Cw_yr   yr   0 30f
Cw_cms  cms  0 20f
Cw_itl  itl  0 20f
Cw_itr  itr  0 20f
Cw_itx  itx  0 20f
Cw_ovsp ovsp 0 20f
Cw_ovsn ovsn 0 20f
Cw_ovkp ovkp 0 20f
Cw_ovkn ovkn 0 20f
Cw_op   op   0 10f
Cw_on   on   0 10f
Vdinp dinp inp 0
Vdinn dinn inn 0
Vmlp  mlp  ilp 0
Vmln  mln  iln 0
Vmrp  mrp  irp 0
Vmrn  mrn  irn 0
Vmyl  myl  yl  0
Vmyr  myr  yr  0
Vfp   inn  outp 0
Vfn   inp  outn 0

* ----------------------------------------------------------------------------
* Differential drive through 100 Mohm
* ----------------------------------------------------------------------------
Ixp inp 0 dc 0 ac 0.5
Rxp inp 0 100meg
Ixn inn 0 dc 0 ac 0.5 180
Rxn inn 0 100meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(Vfp) i(Vfn) i(Vdinp) i(Vdinn) i(Vmlp) i(Vmln) i(Vmyl) i(Vmyr)
+    v(xcore.capl) v(xcore.capr) v(xcore.s34) v(xcore.s1112)
op
let common_mode = (i(Vfp) + i(Vfn))/2
let y_dc = i(Vfp) - i(Vfn)
echo "common_mode $&common_mode" > loop.par
echo "y_dc $&y_dc" >> loop.par
echo "cm_low 0.4e-6" >> loop.par
echo "cm_high 0.7e-6" >> loop.par
echo "x_ac 1" >> loop.par

* Signals around the loop, from the error current at the pins to the output
ac dec 40 1k 10meg
let y = i(Vfp) - i(Vfn)
let error = i(Vdinp) - i(Vdinn)
let core_in = i(Vmlp) - i(Vmln)
let capacitor = v(xcore.capl) - v(xcore.capr)
let source = v(xcore.s34) - v(xcore.s1112)
let core_out = i(Vmyl) - i(Vmyr)
wrdata loop.dat error core_in capacitor source core_out y
.endc
.end
