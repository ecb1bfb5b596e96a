output_mirror block: copy error of the pin and the sense copies at 0.55 uA
* ============================================================================
* output_mirror_block.sp            copy error of the output mirror
* ============================================================================
* The diode sinks the core output through a current source. The pin sits at
* the next tile's input diode, the common-mode copy at the cmfb input and the
* overflow copies at the comparator's regulated summing node.

.param ib=0.55u vout=0.65 vcm=0.6 vsense=0.57
.csparam ib_value={ib}

* ----------------------------------------------------------------------------
* Supply and drive
* ----------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Iin   in  0 {ib}
Rin   in  0 100meg

* ----------------------------------------------------------------------------
* Mirror and its loads
* ----------------------------------------------------------------------------
xdut  vdd 0 in out cm ovs ovk output_mirror
Vout  hout 0 {vout}
Rout  hout out 1k
Vcm   hcm  0 {vcm}
Rcm   cm   hcm 1k
Vovs  hovs 0 {vsense}
Rovs  ovs  hovs 1k
Vovk  hovk 0 {vsense}
Rovk  hovk ovk 1k

.control
set num_threads=1
op
let diode = v(in)/100meg + ib_value
let out_error = 100*(-i(Vout)/diode - 1)
let cm_error  = 100*(i(Vcm)/diode - 1)
let ovs_error = 100*(i(Vovs)/diode - 1)
let ovk_error = 100*(-i(Vovk)/diode - 1)
let worst = max(max(abs(out_error), abs(cm_error)), max(abs(ovs_error), abs(ovk_error)))
echo "out_pct = $&out_error"
echo "cm_pct = $&cm_error"
echo "ovs_pct = $&ovs_error"
echo "ovk_pct = $&ovk_error"
echo "copy_error_pct = $&worst"
.endc
.end
