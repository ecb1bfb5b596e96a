input_mirror block: copy error of both outputs at 0.55 uA
* ============================================================================
* input_mirror_block.sp             copy error of the input mirror
* ============================================================================
* The diode sinks the class-A bias through a current source, and each copy
* drives the core input, held at its operating voltage through a source.

.param ib=0.55u vcopy=0.7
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
xdut  vdd in o1 o2 input_mirror
Vo1   h1  0 {vcopy}
Ro1   o1  h1 1k
Vo2   h2  0 {vcopy}
Ro2   o2  h2 1k

.control
set num_threads=1
op
let diode = v(in)/100meg + ib_value
let error1 = 100*(i(Vo1)/diode - 1)
let error2 = 100*(i(Vo2)/diode - 1)
let worst = max(abs(error1), abs(error2))
echo "copy1_pct = $&error1"
echo "copy2_pct = $&error2"
echo "copy_error_pct = $&worst"
.endc
.end
