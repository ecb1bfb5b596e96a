# ============================================================================
# integrator_core.tcl               layout of the log-domain integrator core
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/integrator_core.tcl

# ----------------------------------------------------------------------------
# Sizes (um)
# ----------------------------------------------------------------------------
set loop_finger     12.5    ;# M1, M2, M4 to M10, M12, MR4
set tune_finger     7.75    ;# M3, M11, MR3
set cascode_finger  6.25    ;# M2C, M5C, M8C, M9C
set mirror_finger   10.0    ;# M19 to M22
set bias_finger     4.0     ;# MB0 to MB3
set load_finger     2.0     ;# MPA, MPB
set tail_finger     2.0     ;# MT
set pair_finger     5.0     ;# MIA, MIB
set switch_width    4.0     ;# M23, M24
set regulator_width 1.0     ;# M13 to M18, MR14
set follower_width  0.42    ;# MS1, MS2
set diode_width     1.0     ;# MTD, MG

set loop_length     2.0
set cascode_length  1.0
set mirror_length   2.5
set bias_length     8.0
set load_length     4.0
set switch_length   0.15
set regulator_length 4.0
set follower_length 8.0
set level_length    1.0     ;# MG

set cap_side        24.85   ;# one of four integration capacitors a side
set comp_side       11.0    ;# regulator compensation, 0.25 pF
set tune_side       3.8     ;# tuning input, 0.03 pF
set res_length      24.0

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
set grid            0.005
set instance_gap    1.2     ;# diffusion to diffusion between instances
set ring_margin     0.8     ;# device box to guard ring centre line
set channel_margin  0.8     ;# guard ring centre line to nearest track
set track_pitch     0.7
set track_width     0.32
set stub_width      0.26
set trunk_pitch     0.9
set trunk_width     0.4
set link_width      0.5     ;# metal4 links to the capacitors
set strap_width     1.6     ;# metal5 plate straps
set cap_pitch       26.0    ;# big capacitors, centre to centre in y
set cap_pitch_x     35.6    ;# and in x, with a strap gap
set small_gap       0.6     ;# between small capacitors

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
proc snapped {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snapped $x1]um [snapped $y1]um [snapped $x2]um [snapped $y2]um
    paint $layer
}

proc centred {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc at {x y} {
    box values [snapped $x]um [snapped $y]um [snapped $x]um [snapped $y]um
}

# Vertical metal1 wire ending on a via1 at y_via
proc stub {x y_from y_via} {
    global stub_width
    set half [expr {$stub_width / 2.0}]
    if {$y_via < $y_from} {
        rect m1 [expr {$x - $half}] [expr {$y_via - 0.16}] [expr {$x + $half}] $y_from
    } else {
        rect m1 [expr {$x - $half}] $y_from [expr {$x + $half}] [expr {$y_via + 0.16}]
    }
    centred via1 $x $y_via 0.26 0.26
}

# Via stack from metal1 up to the given metal at one point
proc stack {x y top} {
    centred m1 $x $y 0.4 0.5
    centred via1 $x $y 0.26 0.26
    centred m2 $x $y 0.5 0.5
    centred via2 $x $y 0.28 0.28
    centred m3 $x $y 0.5 0.5
    centred via3 $x $y 0.32 0.32
    if {$top == "m4"} {
        centred m4 $x $y 0.6 0.6
        return
    }
    centred m4 $x $y 1.6 1.6
    centred via4 $x $y 1.18 1.18
    centred m5 $x $y 1.6 1.6
}

# The generators draw at the origin of the edit cell, so each distinct
# device is drawn once into its own cell and placed by its origin.
proc place {device parameters x y} {
    set name "core_[string map {nfet_01v8_lvt nl nfet_01v8 n pfet_01v8 p \
        cap_mim_m3_1 cap res_high_po_0p35 res} $device]"
    foreach key {w l nf} {
        if {[dict exists $parameters $key]} {
            append name "_[string map {. p} [expr {double([dict get $parameters $key])}]]"
        }
    }
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name -silent
        box values 0 0 0 0
        sky130::sky130_fd_pr__${device}_draw [dict merge \
            [sky130::sky130_fd_pr__${device}_defaults] $parameters]
        property FIXED_BBOX ""
        load integrator_core -silent
    }
    at $x $y
    getcell $name child 0 0
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One instance: type w l nf gate source drain diode. Types nl (nfet_01v8_lvt),
# n (nfet_01v8) and p (pfet_01v8). Each finger pair shares its source, and
# the outer stripes are drains.
proc fet {type w l nf gate source drain {diode 0}} {
    return [list $type $w $l $nf $gate $source $drain $diode]
}

# Devices of one size, each given as {gate source drain ?diode?}
proc alike {type w l nf terminals} {
    set result {}
    foreach terminal $terminals {
        lappend result [fet $type $w $l $nf {*}$terminal]
    }
    return $result
}

proc mirrored {sequence} {
    return [concat $sequence [lreverse $sequence]]
}

proc finger_pitch {l nf} {
    set half [expr {$l / 2.0}]
    if {$nf > 1 && $half < 0.0925} {set half 0.0925}
    return [expr {2.0 * $half + 0.29}]
}

proc instance_width {inst} {
    lassign $inst type w l nf
    return [expr {$nf * [finger_pitch $l $nf] + 0.29}]
}

# Poly contact centre above the diffusion, and the generator's offset of
# the diffusion centre below the box centre
proc gate_pad {type} {
    if {$type == "p"} {return 0.32}
    return 0.275
}
proc draw_shift {type} {
    if {$type == "p"} {return 0.18}
    return 0.155
}

proc draw_fet {inst x0 ytop} {
    lassign $inst type w l nf
    set device [dict get {nl nfet_01v8_lvt n nfet_01v8 p pfet_01v8} $type]
    set y0 [expr {$ytop - $w / 2.0 + [draw_shift $type]}]
    place $device [dict create w $w l $l nf $nf guard 0 topc 1 botc 0] $x0 $y0
}

# ----------------------------------------------------------------------------
# Rows, bottom to top
# ----------------------------------------------------------------------------
# Each device of a mirrored row is split in two halves placed about the
# common axis x = 0, which every row shares. The middle row places the left
# and right twins about the axis instead. Rows carry a dummy at each end.
set dummy_bias  [fet p $bias_finger $bias_length 1 vdd vdd vdd]
set dummy_pmos  [fet p $mirror_finger $mirror_length 1 vdd vdd vdd]
set dummy_nmos  [fet n $regulator_width $regulator_length 1 vss vss vss]
set dummy_case  [fet nl $cascode_finger $cascode_length 1 vss vss vss]
set dummy_loop  [fet nl $loop_finger $loop_length 1 vss vss vss]

# bias copies and buffer load
set row0 [mirrored [concat [list $dummy_bias] \
    [alike p $bias_finger $bias_length 1 {{ib vdd nb} {ib vdd vg} {ib vdd d4r} {ib vdd ib 1}}] \
    [alike p $load_finger $load_length 1 {{bx vdd vrst} {bx vdd bx 1}}]]]

# capacitor mirrors, diodes in the middle
set row1 [mirrored [concat [list $dummy_pmos] \
    [alike p $mirror_finger $mirror_length 2 {{d5 vdd capl} {d9 vdd capr} {d5 vdd d5 1} {d9 vdd d9 1}}]]]

# regulators, switches, followers, gate level and the reset buffer
set row2 [list $dummy_nmos \
    [fet n $regulator_width $regulator_length 1 ilp vss s12] \
    [fet n $regulator_width $regulator_length 1 itl vss s34] \
    [fet n $regulator_width $regulator_length 1 iln vss s56] \
    [fet n $follower_width $follower_length 1 itl capl vdd] \
    [fet n $switch_width $switch_length 1 rst vrst capl] \
    [fet n $regulator_width $regulator_length 1 d4r vss s34r] \
    [fet n $tail_finger $bias_length 1 nb vss tail] \
    [fet n $diode_width $bias_length 1 nb vss nb 1] \
    [fet n $tail_finger $bias_length 1 nb vss tail] \
    [fet nl $pair_finger $loop_length 1 vrst tail vrst 1] \
    [fet nl $pair_finger $loop_length 1 itx tail bx] \
    [fet nl $pair_finger $loop_length 1 itx tail bx] \
    [fet nl $pair_finger $loop_length 1 vrst tail vrst 1] \
    [fet n $diode_width $level_length 1 vg vss vg 1] \
    [fet n $switch_width $switch_length 1 rst vrst capr] \
    [fet n $follower_width $follower_length 1 itr capr vdd] \
    [fet n $regulator_width $regulator_length 1 irn vss s910] \
    [fet n $regulator_width $regulator_length 1 itr vss s1112] \
    [fet n $regulator_width $regulator_length 1 irp vss s78] \
    $dummy_nmos]

# cascodes, tuning devices and the replica
set row3 [mirrored [concat [list $dummy_case] \
    [alike nl $cascode_finger $cascode_length 2 {{nb d2 capl} {nb d8 capr} {nb c5 d5} {nb c9 d9}}] \
    [alike nl $tune_finger $loop_length 2 {{capl s34 itl} {capr s1112 itr} {itx s34r itx 1}}] \
    [alike nl $loop_finger $loop_length 2 {{vg s34r d4r}}]]]

# capacitor-side loop devices and outputs
set row4 [mirrored [concat [list $dummy_loop] \
    [alike nl $loop_finger $loop_length 2 {{capl s12 d2} {capr s78 d8} {capl s56 c5} \
                                          {capr s910 c9} {vg s34 yl} {vg s1112 yr}}]]]

# input devices
set row5 [mirrored [concat [list $dummy_loop] \
    [alike nl $loop_finger $loop_length 4 {{vg s12 ilp} {vg s78 irp} {vg s56 iln} {vg s910 irn}}]]]

set rows [list [list p $row0] [list p $row1] [list n $row2] \
               [list n $row3] [list n $row4] [list n $row5]]
set row_count [llength $rows]

# ----------------------------------------------------------------------------
# Nets of each routing channel
# ----------------------------------------------------------------------------
# Sources and drains drop to the channel below their row, gates rise to the
# channel above, so the two groups of wires never share a stretch of a
# channel. Channel c lies below row c.
proc add_unique {listname item} {
    upvar $listname items
    if {[lsearch -exact $items $item] < 0} {lappend items $item}
}

proc ring_net {kind} {
    if {$kind == "p"} {return vdd}
    return vss
}

for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $rows $r] kind instances
    set drop_nets($r) [list [ring_net $kind]]
    set rise_nets($r) {}
    foreach inst $instances {
        lassign $inst type w l nf gate source drain diode
        add_unique drop_nets($r) $drain
        add_unique drop_nets($r) $source
        if {!$diode} {add_unique rise_nets($r) $gate}
    }
}

# The two capacitor nodes swing in opposite directions, so their tracks and
# trunks are kept at the far ends of each group to keep them from coupling.
proc apart {items} {
    set middle {}
    foreach item $items {
        if {$item != "capl" && $item != "capr"} {lappend middle $item}
    }
    set result {}
    if {[lsearch $items capl] >= 0} {lappend result capl}
    set result [concat $result $middle]
    if {[lsearch $items capr] >= 0} {lappend result capr}
    return $result
}
for {set r 0} {$r < $row_count} {incr r} {
    set drop_nets($r) [apart $drop_nets($r)]
    set rise_nets($r) [apart $rise_nets($r)]
}

# The reset line falls by the full supply at release, so its track and trunk
# sit beside static nets, and vss shields the capr trunk as vdd shields capl.
# With rst beside capr (5.4 fF, against 0.2 fF to capl) the release stepped
# the right capacitor and the ramp fit showed an offset of about 1% FS.
proc beside {items net anchor} {
    set index [lsearch -exact $items $net]
    if {$index < 0 || [lsearch -exact $items $anchor] < 0} {return $items}
    set items [lreplace $items $index $index]
    return [linsert $items [lsearch -exact $items $anchor] $net]
}
for {set r 0} {$r < $row_count} {incr r} {
    set rise_nets($r) [beside $rise_nets($r) rst nb]
}

# ----------------------------------------------------------------------------
# Start the cell
# ----------------------------------------------------------------------------
file mkdir build/layout
cd build/layout
foreach old [glob -nocomplain integrator_core.mag core_*.mag] {file delete $old}
load integrator_core -silent
drc off

# ----------------------------------------------------------------------------
# Place the rows and their channels
# ----------------------------------------------------------------------------
set links {}      ;# {channel part net x} for every via1 onto a track
set gate_stubs {} ;# {channel net x y}, drawn once the channel above is placed
set y_base 0.0
set ring_right 0.0

for {set c 0} {$c <= $row_count} {incr c} {
    set lower {}
    set upper {}
    if {$c > 0} {set lower $rise_nets([expr {$c - 1}])}
    if {$c < $row_count} {set upper $drop_nets($c)}
    set index 0
    foreach net [concat $lower $upper] {
        set part [expr {$index < [llength $lower] ? "rise" : "drop"}]
        set track_y($c,$part,$net) [expr {$y_base + $channel_margin + $index * $track_pitch}]
        incr index
    }
    set y_channel_top [expr {$y_base + 2 * $channel_margin + ($index - 1) * $track_pitch}]
    if {$c == $row_count} {
        set layout_top $y_channel_top
        break
    }

    # row geometry
    lassign [lindex $rows $c] kind instances
    set wmax 0.0
    set total 0.0
    foreach inst $instances {
        set w [lindex $inst 1]
        if {$w > $wmax} {set wmax $w}
        set total [expr {$total + [instance_width $inst] + $instance_gap}]
    }
    set total [expr {$total - $instance_gap}]
    set pad [gate_pad $kind]
    set y_ring_bottom $y_channel_top
    set ytop [expr {$y_ring_bottom + $ring_margin + 0.13 + $wmax}]
    set y_ring_top [expr {$ytop + $pad + 0.165 + $ring_margin}]
    set x_left [expr {-$total / 2.0}]
    set x_ring_left [expr {$x_left - $ring_margin}]
    set x_ring_right [expr {$total / 2.0 + $ring_margin}]
    if {$x_ring_right > $ring_right} {set ring_right $x_ring_right}

    # devices
    set x $x_left
    set ties [list $x_ring_left $x_ring_right]
    foreach inst $instances {
        lassign $inst type w l nf gate source drain diode
        set width [instance_width $inst]
        if {$x > $x_left} {lappend ties [expr {$x - $instance_gap / 2.0}]}
        set x0 [expr {$x + $width / 2.0}]
        set x [expr {$x + $width + $instance_gap}]
        draw_fet $inst $x0 $ytop
        set p [finger_pitch $l $nf]
        set pad [gate_pad $type]
        set y_pad [expr {$ytop + $pad}]

        # gate strap over the finger contacts
        set reach [expr {($nf - 1) / 2.0 * $p + ($l - 0.04) / 2.0}]
        set strap_left [expr {$x0 - $reach}]
        set strap_right [expr {$x0 + $reach}]

        # source and drain stripes
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x0 + ($k - $nf / 2.0) * $p}]
            set net [expr {$k % 2 == 0 ? $drain : $source}]
            stub $xs [expr {$ytop - $w + 0.1}] $track_y($c,drop,$net)
            lappend links [list $c drop $net $xs]
            if {$diode && $k % 2 == 0} {
                rect m1 [expr {$xs - 0.115}] [expr {$ytop - 0.1}] [expr {$xs + 0.115}] $y_pad
                if {$xs - 0.115 < $strap_left} {set strap_left [expr {$xs - 0.115}]}
                if {$xs + 0.115 > $strap_right} {set strap_right [expr {$xs + 0.115}]}
            }
        }
        rect m1 $strap_left [expr {$y_pad - 0.115}] $strap_right [expr {$y_pad + 0.115}]
        if {!$diode} {
            lappend gate_stubs [list [expr {$c + 1}] $gate $x0 [expr {$y_pad - 0.1}]]
        }
    }

    # guard ring, tied down at its lower corners and between the devices
    set net [ring_net $kind]
    if {$kind == "p"} {
        set ring_types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set ring_types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    at [expr {($x_ring_left + $x_ring_right) / 2.0}] [expr {($y_ring_bottom + $y_ring_top) / 2.0}]
    sky130::guard_ring [expr {$x_ring_right - $x_ring_left}] [expr {$y_ring_top - $y_ring_bottom}] \
        [dict merge $sky130::ruleset $ring_types {full_metal 1}]
    foreach xr $ties {
        centred mcon $xr $y_ring_bottom 0.17 0.17
        stub $xr [expr {$y_ring_bottom + 0.145}] $track_y($c,drop,$net)
        lappend links [list $c drop $net $xr]
    }
    set y_base $y_ring_top
}

foreach gate_stub $gate_stubs {
    lassign $gate_stub c net x y
    stub $x $y $track_y($c,rise,$net)
    lappend links [list $c rise $net $x]
}

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
set ports {vdd vss ib rst ilp iln irp irn itl itr itx yl yr}
set capacitor_nets {capl capr ilp iln irp irn itl itr d4r vss}

foreach link $links {
    lassign $link c part net x
    set key "$c,$part,$net"
    if {![info exists track_left($key)]} {
        set track_left($key) $x
        set track_right($key) $x
        lappend tracks_of($net) $key
    }
    if {$x < $track_left($key)} {set track_left($key) $x}
    if {$x > $track_right($key)} {set track_right($key) $x}
}

set trunk_nets {}
foreach link $links {
    set net [lindex $link 2]
    if {[llength $tracks_of($net)] > 1 || [lsearch $ports $net] >= 0 \
            || [lsearch $capacitor_nets $net] >= 0} {
        add_unique trunk_nets $net
    }
}
set trunk_nets [apart $trunk_nets]
set trunk_nets [beside $trunk_nets rst nb]
set trunk_nets [beside $trunk_nets vss capr]
set x_trunks [expr {$ring_right + 1.5}]
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {$x_trunks + $index * $trunk_pitch}]
    set trunk_low($net) 1e9
    set trunk_high($net) -1e9
    incr index
}
set x_trunks_end [expr {$x_trunks + ($index - 1) * $trunk_pitch + $trunk_width / 2.0}]

proc reach_trunk {net y} {
    global trunk_low trunk_high
    if {$y < $trunk_low($net)} {set trunk_low($net) $y}
    if {$y > $trunk_high($net)} {set trunk_high($net) $y}
}

# tracks
foreach key [array names track_left] {
    lassign [split $key ,] c part net
    set y $track_y($key)
    set left [expr {$track_left($key) - 0.2}]
    set right [expr {$track_right($key) + 0.2}]
    if {[info exists trunk_x($net)]} {
        set right [expr {$trunk_x($net) + 0.3}]
        centred via2 $trunk_x($net) $y 0.28 0.28
        reach_trunk $net $y
    }
    rect m2 $left [expr {$y - $track_width / 2.0}] $right [expr {$y + $track_width / 2.0}]
}

# ----------------------------------------------------------------------------
# Capacitor block
# ----------------------------------------------------------------------------
# The generator puts the plate contact of a capacitor at its right, so the
# metal3 of the bottom plate reaches 0.2 left and 1.66 right of the MIM.
proc draw_cap {side xc yc} {
    place cap_mim_m3_1 [dict create w $side l $side] [expr {$xc + 0.73}] $yc
}

# Metal4 link from a trunk east to x_end, at height y
proc link_trunk {net y x_end} {
    global trunk_x link_width
    centred via3 $trunk_x($net) $y 0.32 0.32
    centred m4 $trunk_x($net) $y 0.6 0.6
    rect m4 [expr {$trunk_x($net) - 0.3}] [expr {$y - $link_width / 2.0}] $x_end \
        [expr {$y + $link_width / 2.0}]
    reach_trunk $net $y
}

set block_bottom 4.0
set block_height [expr {4 * $cap_pitch}]
set y_middle [expr {$block_bottom + $block_height / 2.0}]

# series resistors side by side
set x_res_left [expr {$x_trunks_end + 3.0}]
set x_res_right [expr {$x_res_left + 4.0}]
set res_end [expr {$res_length / 2.0 + 1.0}]
foreach xr [list $x_res_left $x_res_right] {
    place res_high_po_0p35 [dict create l $res_length guard 0] $xr $y_middle
}
set y_res_high [expr {$y_middle + $res_end}]
set y_res_low [expr {$y_middle - $res_end}]

# capl end and platel end of the left resistor
stack $x_res_left $y_res_low m4
link_trunk capl $y_res_low $x_res_left
stack $x_res_left $y_res_high m5

# the right resistor is turned over, capr at the top, raised clear of the
# platel stack of its twin
set y_capr [expr {$y_res_high + 4.0}]
rect m1 [expr {$x_res_right - 0.2}] [expr {$y_res_high - 1.0}] [expr {$x_res_right + 0.2}] $y_capr
stack $x_res_right $y_capr m4
link_trunk capr $y_capr $x_res_right
stack $x_res_right $y_res_low m5

# small capacitors, one column
set x_small [expr {$x_res_right + 5.0}]
set sheet_left [expr {$x_small - 1.5}]
set avoid [list $y_res_low $y_res_high $y_capr]
set small [list ilp $comp_side iln $comp_side irp $comp_side irn $comp_side \
               itl $tune_side itr $tune_side d4r $comp_side]
set y_small [expr {$y_middle - 32.0}]
foreach {net side} $small {
    set xc [expr {$x_small + $side / 2.0}]
    set yc [expr {$y_small + $side / 2.0}]
    draw_cap $side $xc $yc
    # The link must land on the plate, so a link that meets a resistor
    # stack's level moves to whichever side of it stays on the plate.
    set y_link $yc
    set reach [expr {$side / 2.0 - 0.5}]
    foreach y_busy $avoid {
        if {abs($y_link - $y_busy) < 1.5} {
            set y_link [expr {$y_busy + ($yc >= $y_busy ? 2.0 : -2.0)}]
        }
    }
    if {abs($y_link - $yc) > $reach} {
        error "link of $net at $y_link misses its plate centred at $yc"
    }
    link_trunk $net $y_link [expr {$x_small + 1.0}]
    set y_small [expr {$y_small + $side + 0.4 + $small_gap}]
}

# integration capacitors, common centroid in two columns
set x_big [expr {$x_small + $comp_side + 1.66 + 8.0}]
set plan {{l r} {r l} {r l} {l r}}
for {set i 0} {$i < 4} {incr i} {
    for {set j 0} {$j < 2} {incr j} {
        set xc [expr {$x_big + $cap_side / 2.0 + $j * $cap_pitch_x}]
        set yc [expr {$block_bottom + $cap_side / 2.0 + 0.2 + $i * $cap_pitch}]
        draw_cap $cap_side $xc $yc
        set side_of($i,$j) [lindex $plan $i $j]
        set cap_y($i) $yc
        set cap_left($j) [expr {$xc - $cap_side / 2.0}]
    }
}
set x_block_end [expr {$cap_left(1) + $cap_side + 1.66}]

# bottom plates share one metal3 sheet with the small capacitors
rect m3 $sheet_left [expr {$block_bottom}] $x_block_end [expr {$block_bottom + $block_height}]
set y_vss_link [expr {$block_bottom + 1.0}]
link_trunk vss $y_vss_link [expr {$sheet_left + 1.0}]
centred via3 [expr {$sheet_left + 0.7}] $y_vss_link 0.32 0.32

# Top plates: a metal4 tab runs west from each plate to its metal5 strap
# in the gap left of the column, because via4 cannot sit on the plate
# contacts inside the capacitor cell. The left straps join at the top and
# the right straps at the bottom.
set y_join_l [expr {$block_bottom + $block_height + 3.0}]
set y_join_r [expr {$block_bottom - 3.0}]
for {set j 0} {$j < 2} {incr j} {
    set strap_x(r,$j) [expr {$cap_left($j) - 2.5}]
    set strap_x(l,$j) [expr {$cap_left($j) - 5.7}]
    foreach side {l r} {
        set low 1e9
        set high -1e9
        for {set i 0} {$i < 4} {incr i} {
            if {$side_of($i,$j) != $side} continue
            set y $cap_y($i)
            rect m4 [expr {$strap_x($side,$j) - 0.8}] [expr {$y - 1.0}] \
                [expr {$cap_left($j) + 1.0}] [expr {$y + 1.0}]
            centred via4 $strap_x($side,$j) $y 1.18 1.18
            if {$y < $low} {set low $y}
            if {$y > $high} {set high $y}
        }
        if {$side == "l"} {set high $y_join_l} else {set low $y_join_r}
        rect m5 [expr {$strap_x($side,$j) - $strap_width / 2.0}] [expr {$low - 0.8}] \
            [expr {$strap_x($side,$j) + $strap_width / 2.0}] [expr {$high + 0.8}]
    }
}
rect m5 [expr {$x_res_left - 0.8}] [expr {$y_join_l - 0.8}] [expr {$strap_x(l,1) + 0.8}] [expr {$y_join_l + 0.8}]
rect m5 [expr {$x_res_left - 0.8}] [expr {$y_res_high - 0.8}] [expr {$x_res_left + 0.8}] [expr {$y_join_l}]
rect m5 [expr {$x_res_right - 0.8}] [expr {$y_join_r - 0.8}] [expr {$strap_x(r,1) + 0.8}] [expr {$y_join_r + 0.8}]
rect m5 [expr {$x_res_right - 0.8}] [expr {$y_join_r}] [expr {$x_res_right + 0.8}] [expr {$y_res_low + 0.8}]

# ----------------------------------------------------------------------------
# Trunk wires and ports
# ----------------------------------------------------------------------------
foreach net $ports {reach_trunk $net $layout_top}
foreach net $trunk_nets {
    set half [expr {$trunk_width / 2.0}]
    rect m3 [expr {$trunk_x($net) - $half}] [expr {$trunk_low($net) - 0.3}] \
        [expr {$trunk_x($net) + $half}] [expr {$trunk_high($net) + 0.3}]
}

set index 1
foreach net $ports {
    set x $trunk_x($net)
    box values [snapped [expr {$x - 0.2}]]um [snapped [expr {$layout_top - 0.5}]]um \
        [snapped [expr {$x + 0.2}]]um [snapped [expr {$layout_top + 0.3}]]um
    label $net c m3
    port make $index
    incr index
}

# ----------------------------------------------------------------------------
# Write
# ----------------------------------------------------------------------------
# The guard ring generator sets a fixed bounding box on the cell; drop it.
property FIXED_BBOX ""
select top cell
writeall force
gds write integrator_core.gds
quit -noprompt
