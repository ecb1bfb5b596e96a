* ============================================================================
* integrator_tile.spice             calibrated integrator tile, top level
* ============================================================================
* Unity feedback connects outp to inn and outn to inp. The wire capacitances
* below are estimates for the schematic and are dropped once the cells that
* they join are drawn and extracted.

.subckt integrator_tile vdd vss ibias cal rst d0 d1 d2 d3 d4 d5 d6 d7 d8 d9
+ inp inn outp outn ovf_pos ovf_neg

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias  vdd vss ibias ib ir ith iref                                   bias
xdac   vdd vss iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itl itr itx         tuning_dac
xcore  vdd vss ib rst ilp iln irp irn itl itr itx yl yr               integrator_core
xinp   vdd inp ilp irn                                                input_mirror
xinn   vdd inn iln irp                                                input_mirror
xoutp  vdd vss yl op cms ovsp ovkp                                    output_mirror
xoutn  vdd vss yr on cms ovsn ovkn                                    output_mirror
xcmfb  vdd vss rst cms ir ilp irp                                     cmfb
xovf   vdd vss cal op on ovsp ovsn ovkp ovkn ith outp outn ovf_pos ovf_neg
+      overflow_comparator

* ----------------------------------------------------------------------------
* Estimated wire capacitance
* ----------------------------------------------------------------------------
Cw_ilp  ilp  vss 30f
Cw_iln  iln  vss 30f
Cw_irp  irp  vss 30f
Cw_irn  irn  vss 30f
Cw_yl   yl   vss 30f
Cw_yr   yr   vss 30f
Cw_cms  cms  vss 20f
Cw_itl  itl  vss 20f
Cw_itr  itr  vss 20f
Cw_itx  itx  vss 20f
Cw_ovsp ovsp vss 20f
Cw_ovsn ovsn vss 20f
Cw_ovkp ovkp vss 20f
Cw_ovkn ovkn vss 20f
Cw_op   op   vss 10f
Cw_on   on   vss 10f
.ends integrator_tile
