stability: local regulation loops and common-mode feedback of the tile
* ============================================================================
* stability.sp                      loop gains at y = 0 and +-0.9 FS
* ============================================================================
* The tile's wiring is repeated here with the common-mode sense net cut for
* the probe, so every cell is the tile's own.
.include stimulus.spice

.param word=563 yop=0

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
* Tile cells, unity feedback, common-mode net cut at the probe
* ----------------------------------------------------------------------------
xbias  vdd 0 ibias ib ir ith iref                                   bias
xdac   vdd 0 iref d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 itl itr itx         tuning_dac
xcore  vdd 0 ib rst ilp iln irp irn itl itr itx yl yr               integrator_core
xinp   vdd inp ilp irn                                              input_mirror
xinn   vdd inn iln irp                                              input_mirror
xoutp  vdd 0 yl op cms_sense ovsp ovkp                              output_mirror
xoutn  vdd 0 yr on cms_sense ovsn ovkn                              output_mirror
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
Vfp inn outp 0
Vfn inp outn 0

* ----------------------------------------------------------------------------
* Operating point drive and probes
* ----------------------------------------------------------------------------
Ixp inp 0 {yop/2}
Rxp inp 0 100meg
Ixn inn 0 {-yop/2}
Rxn inn 0 100meg
Vi   cms cms_sense dc 0 ac 0
Ii   0   cms       dc 0 ac 0
Iilp   0 ilp        dc 0 ac 0
Iitl   0 itl        dc 0 ac 0
Iiln   0 iln        dc 0 ac 0
Iirp   0 irp        dc 0 ac 0
Iirn   0 irn        dc 0 ac 0
Iitr   0 itr        dc 0 ac 0
Is12   0 xcore.s12  dc 0 ac 0
Is34   0 xcore.s34  dc 0 ac 0
Is56   0 xcore.s56  dc 0 ac 0
Is78   0 xcore.s78  dc 0 ac 0
Is910  0 xcore.s910 dc 0 ac 0
Is1112 0 xcore.s1112 dc 0 ac 0
Id4r   0 xcore.d4r  dc 0 ac 0
Is34r  0 xcore.s34r dc 0 ac 0
Iovsn  0 ovsn       dc 0 ac 0
Igp    0 xovf.gp    dc 0 ac 0
Iovsp  0 ovsp       dc 0 ac 0
Ign    0 xovf.gn    dc 0 ac 0

* Newton stopped on false points at -0.9 FS with a relative tolerance of
* 1e-3 (tt) and 1e-4 (fs), which break KCL across the series resistors by up
* to 1 uA (y = -1.02 uA, capl at 1.37 V). A transient started there returns
* to y = -0.90 uA, so each point is also checked across those resistors.
*
* Every operating point starts from zero, whatever was solved before, and
* ngspice reaches it only by gmin stepping, so the direct Newton attempt is
* skipped (noopiter). Each ac analysis solves its point again the same way,
* and the op checked here is exactly the point that the ac analyses after
* it linearize about. KLU factors this netlist faster than Sparse.
*
* The sweeps start a decade below the lowest crossover at the three corners,
* where every phase is still well clear of -180 deg so that its unwrapping
* starts on the right branch, and end well over a decade above the highest.
.option reltol=1e-5 noopiter klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set outer = ( ilp itl iln irp irn itr d4r )
set outer_nodes = ( ilp itl iln irp irn itr xcore.d4r )
set inner = ( s12 s34 s56 s78 s910 s1112 s34r )
set point_names = ( zero pos neg )
set point = 0
foreach yop 0 0.9e-6 -0.9e-6
  let next = $point + 1
  set point = "$&next"
  set point_name = $point_names[$point]
  let half = $yop/2
  let minus_half = -$yop/2

  alter Ixp dc = half
  alter Ixn dc = minus_half
  op
  let plate_v = abs(v(xcore.platel) - v(xcore.capl)) + abs(v(xcore.plater) - v(xcore.capr))
  if plate_v > 1e-6
    echo "false operating point at $point_name: $&plate_v V across the series resistors"
    quit 1
  end
  let y_na = 1e9*(i(Vfp) - i(Vfn))
  let common_mode_ua = 0.5e6*(i(Vfp) + i(Vfn))
  echo "point $point_name y_na $&y_na common_mode_ua $&common_mode_ua"

  * Regulation loops, two-node return ratio
  set idx = 0
  foreach node $outer
    let next = $idx + 1
    set idx = "$&next"
    set second = $inner[$idx]
    set probe = $outer_nodes[$idx]
    alter i$node acmag=1
    ac dec 20 100k 100meg
    set plot_a = $curplot
    let v1a = v($probe)
    let v2a = v(xcore.$second)
    alter i$node acmag=0
    alter i$second acmag=1
    ac dec 20 100k 100meg
    alter i$second acmag=0
    let v1b = v($probe)
    let v2b = v(xcore.$second)
    let v1a = {$plot_a}.v1a
    let v2a = {$plot_a}.v2a
    wrdata stability_reg_{$node}_{$point_name}.dat v1a v2a v1b v2b
    destroy $plot_a $curplot
  end

  * Common-mode loop, Tian's probe at the sense net
  alter Vi acmag=1
  ac dec 20 1k 10meg
  set plot_a = $curplot
  let v1 = v(cms)
  let i1 = vi#branch
  alter Vi acmag=0
  alter Ii acmag=1
  ac dec 20 1k 10meg
  alter Ii acmag=0
  let v2 = v(cms)
  let i2 = vi#branch
  let v1 = {$plot_a}.v1
  let i1 = {$plot_a}.i1
  wrdata stability_cmfb_{$point_name}.dat v1 i1 v2 i2
  destroy $plot_a $curplot
end

* Clamp loops of the overflow comparator, compare node and amplifier output.
* The clamp carries 1.0 uA at y = 0, 1.8 uA on the far side, and 0.26 uA at
* 0.75 FS on the way to its trip, where its gm and the loop's second pole
* are lowest. Between the release near 0.79 FS and the trip at 0.9 FS the
* comparator has two stable states, so no point is taken there.
set clamp_names = ( zero pos neg )
set clamp_nodes = ( ovsn ovsp )
set clamp_gates = ( gp gn )
set point = 0
foreach yop 0 0.75e-6 -0.75e-6
  let next = $point + 1
  set point = "$&next"
  set point_name = $clamp_names[$point]
  let half = $yop/2
  let minus_half = -$yop/2
  alter Ixp dc = half
  alter Ixn dc = minus_half
  set idx = 0
  foreach node $clamp_nodes
    let next = $idx + 1
    set idx = "$&next"
    set gate = $clamp_gates[$idx]
    alter i$node acmag=1
    ac dec 20 100k 100meg
    set plot_a = $curplot
    let v1a = v($node)
    let v2a = v(xovf.$gate)
    alter i$node acmag=0
    alter i$gate acmag=1
    ac dec 20 100k 100meg
    alter i$gate acmag=0
    let v1b = v($node)
    let v2b = v(xovf.$gate)
    let v1a = {$plot_a}.v1a
    let v2a = {$plot_a}.v2a
    wrdata stability_clamp_{$node}_{$point_name}.dat v1a v2a v1b v2b
    destroy $plot_a $curplot
  end
end
.endc
.end
