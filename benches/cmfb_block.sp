cmfb_block: split of the common-mode feedback sink
* ============================================================================
* cmfb_block.sp                     split of the shared sink
* ============================================================================
.param icm=0.55u iref=0.55u vleft=0.75 vright=0.65

* ----------------------------------------------------------------------------
* Supplies and reset
* ----------------------------------------------------------------------------
Vdd   vdd  0 {vdd}
Vrst  rst  0 0

* ----------------------------------------------------------------------------
* Sense current 2 i_CM and reference I_R through 100 Mohm
* ----------------------------------------------------------------------------
Icms  vdd  cms {2*icm}
Rcms  vdd  cms 100meg
Iir   ir   0   {iref}
Rir   ir   0   100meg

* ----------------------------------------------------------------------------
* + inputs held 0.1 V apart through 10 kohm
* ----------------------------------------------------------------------------
Vleft  left  0 {vleft}
Rleft  left  cfl 10k
Vright right 0 {vright}
Rright right cfr 10k

xdut vdd 0 rst cms ir cfl cfr cmfb

* ----------------------------------------------------------------------------
* Sink split
* ----------------------------------------------------------------------------
* The reference copies see the same drain voltages in both operating points,
* so the difference of the two leaves the sink's halves alone.
.control
set num_threads=1
op
let left_on   = i(Vleft)
let right_on  = i(Vright)
alter Icms dc = 0
op
let left_off  = i(Vleft)
let right_off = i(Vright)
let sink_left_na  = -1e9*(op1.left_on - left_off)
let sink_right_na = -1e9*(op1.right_on - right_off)
let split_na      = sink_left_na - sink_right_na
let total_na      = -1e9*(op1.left_on - op1.right_on)
echo "sink_left_na = $&sink_left_na"
echo "sink_right_na = $&sink_right_na"
echo "split_na = $&split_na"
echo "total_na = $&total_na"
.endc
.end
